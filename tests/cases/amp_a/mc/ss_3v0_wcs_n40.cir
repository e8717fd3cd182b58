* PAVO amp_a bench=mc corner=ss_3v0_wcs (written by pavo.benches; regenerate, do not edit)
* expect: offset_out_mv offset_mean_mv offset_sigma_mv mc_runs
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.include dut.spice
.param vdd=3 vcm=1.4 cload=3e-13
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
* Mismatch Monte Carlo on every device of the DDA and the servo (the *_mismatch sections),
* the loop closed: per sample the output at vid = 0. The servo cancels the DDA's offset and
* leaves its own (input-referred) offset, plus the DDA's over the loop gain, at the output.
setplot const
let n = 40
let vo = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed 11
repeat 40
  reset
  op
  let vo[k] = v(outp)-v(outn)
  let k = k + 1
end
let m = mean(vo)
let s = sqrt(mean((vo-m)^2)*n/(n-1))
let offset_out_mv = (abs(m) + 3*s)*1e3
let offset_mean_mv = m*1e3
let offset_sigma_mv = s*1e3
let mc_runs = k
echo PAVO offset_out_mv = $&offset_out_mv
echo PAVO offset_mean_mv = $&offset_mean_mv
echo PAVO offset_sigma_mv = $&offset_sigma_mv
echo PAVO mc_runs = $&mc_runs
.endc
.end
