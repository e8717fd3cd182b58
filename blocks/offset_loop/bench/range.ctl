* expect: out_range_v out_pos_v out_neg_v
.control
set num_threads=1
set filetype=ascii
* Outputs free: the static transfer of the integrator (gain a0). The output range is the
* differential output where the slope has fallen to half of its peak: beyond it the loads
* or the pair leave saturation and the servo's DC gain collapses.
dc vid -20m 20m 0.05m
let vod = v(outp)-v(outn)
let sl = deriv(vod)
let rel = sl/vecmax(sl)
meas dc vin_pos when rel=0.5 cross=last
meas dc vin_neg when rel=0.5 cross=1
meas dc out_pos_v find vod at=vin_pos
meas dc out_neg_v find vod at=vin_neg
let out_range_v = min(out_pos_v, -out_neg_v)
write range.raw vod rel
echo PAVO out_range_v = $&out_range_v
echo PAVO out_pos_v = $&out_pos_v
echo PAVO out_neg_v = $&out_neg_v
.endc
