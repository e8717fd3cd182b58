* PAVO offset_loop bench=range corner=sf_3v3_wcs (written by pavo.benches; regenerate, do not edit)
* expect: out_range_v out_pos_v out_neg_v
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3.3 vcm=2.3 cload=3e-14
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* offset_loop front end, outputs free (the AUX1 gates of the DDA as the load): an ideal
* differential drive vid around vcmo, the stand-in of the DDA's output common mode and of its
* VCM pin (vdd - 1.0 V; the dda's VCM measured 1.98/2.30/2.61 V at ss 3.0/tt 3.3/ff 3.6 V).
* NB comes from a replica of dda_in's reference (the same kit devices: 8 rppd 0.5u x 48u from
* its own supply Vddr into an nmos diode 8u/2u), so it moves over corners as in amp_a and
* Idd is the block's own.
Vddr vddr 0 {vdd}
XRB1 vddr rb1 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB2 rb1 rb2 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB3 rb2 rb3 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB4 rb3 rb4 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB5 rb4 rb5 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB6 rb5 rb6 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB7 rb6 rb7 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB8 rb7 nb vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XMNB nb nb vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Vcmo vcmo 0 {vdd-1.0}
Vid vid 0 0
Ep inp vcmo vid 0 0.5
En inn vcmo vid 0 -0.5
X1 vdd vss inp inn outp outn nb vcmo offset_loop
CLp outp 0 {cload}
CLn outn 0 {cload}
* differential current (into OUTP, out of OUTN: the integrating capacitance) and common-mode
* current (into both: the CM loop's cross-check), off unless a bench turns them on
Icp 0 outp dc 0 ac 0
Icn outn 0 dc 0 ac 0
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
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
.end
