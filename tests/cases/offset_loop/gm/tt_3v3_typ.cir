* PAVO offset_loop bench=gm corner=tt_3v3_typ (written by pavo.benches; regenerate, do not edit)
* expect: gm_ua_v gm_ac_ua_v lin_v lin_pos_v lin_neg_v
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3.3 vcm=2.3 cload=3e-14
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* offset_loop front end, outputs held at vcmo by 0 V sources (Vop, Von): the short-circuit
* output current, i.e. the transconductance, its linear range and its offset. Drive, NB
* replica and vcmo as bench/direct.cir.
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
Vop outp vcmo 0
Von outn vcmo 0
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
.end
