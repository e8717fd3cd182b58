* PAVO dda_in bench=op corner=tt_3v3_bcs (written by pavo.benches; regenerate, do not edit)
* expect: idd_ua vout_cm vout_diff
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.3 vcm=1.4 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* dda_in front end: ideal differential drive vid around Vcm (offset and op, no sensor needed)
Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
X1 vdd vss inp inn outp outn nb dda_in
CLp outp 0 {cload}
CLn outn 0 {cload}
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo PAVO idd_ua = $&idd_ua
let vout_cm = (v(outp)+v(outn))/2
let vout_diff = v(outp)-v(outn)
echo PAVO vout_cm = $&vout_cm
echo PAVO vout_diff = $&vout_diff
.endc
.end
