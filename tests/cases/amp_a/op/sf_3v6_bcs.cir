* PAVO amp_a bench=op corner=sf_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: idd_ua vout_cm vout_diff cm_err_mv
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=3e-13
* block.yaml rshunt: true: 1 Tohm from every node to ground
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* amp_a front end: ideal differential drive vid around Vcm at stage 1's inputs (op, ac,
* offset, loop gain); the AUX2 port at the amplifier's own VCM output plus an ideal
* differential source vx2 (the AC sensor-offset injection's port), AUX1 is internal
Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
Vx2 vx2 0 0
Ea2p a2p vcmo vx2 0 0.5
Ea2n a2n vcmo vx2 0 -0.5
X1 vdd vss inp inn outp outn a2p a2n nb vcmo amp_a
CLp outp 0 {cload}
CLn outn 0 {cload}
* common-mode current injection (a CM loop's cross-check), off unless a bench turns it on
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
* initial guesses for the DC solution: the outputs and the servo's AUX1 nets at about the
* DDA's VCM (VDD - 1 V). From ngspice's zero start a mismatched sample at ss/3.0 V was seen
* to fail gmin and source stepping and fall back to a transient op, whose answer the
* servo's slow integrator left up to 1.4 mV off (the runner refuses it); with these the
* Newton solve converges at every sample and corner
.nodeset v(outp)={vdd-1.0} v(outn)={vdd-1.0} v(x1.a1p)={vdd-1.0} v(x1.a1n)={vdd-1.0}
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
