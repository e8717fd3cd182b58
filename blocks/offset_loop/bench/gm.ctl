* expect: gm_ua_v gm_ac_ua_v lin_v lin_pos_v lin_neg_v
.control
set num_threads=1
set filetype=ascii
* Outputs held at vcmo: the current into the integrating capacitor is half the difference
* of the two output currents, (i(Vop) - i(Von))/2; gm is its slope at vid = 0.
dc vid -2.001 2.001 4m
let iint = (i(vop)-i(von))/2
let g = deriv(iint)
meas dc gm0 find g at=0
let gm_ua_v = gm0*1e6
* linear range: the smallest |input| where the current falls 10 % below gm0 vid, or the
* sweep's end (inputs at VCM +- 1 V) if it never does (the DDA's full-scale square wave
* must not clip the servo, or the two half-periods' currents cancel and the DC gain goes);
* the grid misses vid = 0, where the ratio is 0/0
let ratio = iint/(vid*gm0)
let vneg = vid*(vid lt 0)
let vpos = vid*(vid gt 0)
let lin_pos_v = vecmin(vpos + 10*(ratio ge 0.9) + 10*(vid lt 0))
let lin_neg_v = vecmax(vneg - 10*(ratio ge 0.9) - 10*(vid gt 0))
let lin_pos_v = min(lin_pos_v, 2.001)
let lin_neg_v = max(lin_neg_v, -2.001)
let lin_v = min(lin_pos_v, -lin_neg_v)
write gm.raw iint ratio
* the same transconductance from a small-signal analysis at 1 kHz
alter @vid[acmag] = 1
ac lin 1 1k 1k
let gm_ac_ua_v = real((i(vop)-i(von))/2/(v(inp)-v(inn)))*1e6
echo PAVO gm_ua_v = $&dc1.gm_ua_v
echo PAVO gm_ac_ua_v = $&gm_ac_ua_v
echo PAVO lin_v = $&dc1.lin_v
echo PAVO lin_pos_v = $&dc1.lin_pos_v
echo PAVO lin_neg_v = $&dc1.lin_neg_v
.endc
