* PAVO dda bench=op corner=ff_3v6_typ (written by pavo.benches; regenerate, do not edit)
* expect: idd_ua vout_cm vout_diff cm_err_mv
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=3e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* dda front end: ideal differential drive vid around Vcm at stage 1's inputs (op, ac, offset,
* swing, loop gain); the aux ports sit at the DDA's own VCM output (the level the offset loop's
* level shifter will give them) plus ideal differential sources vx1 (AUX1) and vx2 (AUX2)
Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
Vx1 vx1 0 0
Vx2 vx2 0 0
Ea1p a1p vcmo vx1 0 0.5
Ea1n a1n vcmo vx1 0 -0.5
Ea2p a2p vcmo vx2 0 0.5
Ea2n a2n vcmo vx2 0 -0.5
X1 vdd vss inp inn outp outn a1p a1n a2p a2n nb vcmo dda
CLp outp 0 {cload}
CLn outn 0 {cload}
* common-mode current injection (cmloop bench's cross-check), off elsewhere
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo PAVO idd_ua = $&idd_ua
let vout_cm = (v(outp)+v(outn))/2
let vout_diff = v(outp)-v(outn)
echo PAVO vout_cm = $&vout_cm
echo PAVO vout_diff = $&vout_diff
* the CMFB's error: output common mode against the VCM reference it is told to hold
let cm_err_mv = abs(vout_cm - v(vcmo))*1e3
echo PAVO cm_err_mv = $&cm_err_mv
.endc
.end
