* PAVO dda_in bench=mc corner=ss_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: mc_done
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=2e-13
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
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed 11
repeat 40
  reset
  alter vid dc=0
  op
  let vd = v(outp)-v(outn)
  echo PAVO_MC v0 $&vd
  alter vid dc=1m
  op
  let vd = v(outp)-v(outn)
  echo PAVO_MC v1 $&vd
  destroy all
end
echo PAVO mc_done = 1
.endc
.end
