* PAVO chop_demod bench=mc corner=fs_3v0_bcs (written by pavo.benches; regenerate, do not edit)
* expect: offset_out_uv offset_out_mean_uv offset_out_sigma_uv offset_conv_uv mc_runs
.lib cornerMOShv.lib mos_fs_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.include dut.spice
.param vdd=3 vcm=2.28 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* chop_demod front end: the DDA's outputs as a first-order source, the demodulator, the VGA's
* input. The DDA: an ideal differential source vid (dc 0; ac 1 for the bandwidth) around its
* output common mode {vcm} (amp_a at tt), through its output resistance, 67 kohm: amp_a's
* worst extracted bandwidth, 7.87 MHz, into the 300 fF per output its bandwidth row is held
* into ("demodulator + VGA input"), all of its pole put on that load. Here the VGA's
* {cload} and the demodulator itself make the load. Phases as clkgen gives them: 1 MHz, 1 ns edges, 6 ns between one
* phase's mid-rail fall and the other's rise: D1 high from the start, falls at 499.5 ns, D2
* rises at 505.5 ns and falls at 999.5 ns, D1 rises again at 1005.5 ns.
Vid vid 0 dc 0 ac 1
Esp sp vcm vid 0 0.5
Esn sn vcm vid 0 -0.5
Rsp sp inp 67k
Rsn sn inn 67k
Vd1 d1 0 pulse({vdd} 0 499n 1n 1n 505n 1u)
Vd1b d1b 0 pulse(0 {vdd} 499n 1n 1n 505n 1u)
Vd2 d2 0 pulse(0 {vdd} 505n 1n 1n 493n 1u)
Vd2b d2b 0 pulse({vdd} 0 505n 1n 1n 493n 1u)
X1 inp inn d1 d1b d2 d2b vdd vss outp outn chop_demod
CLp outp 0 {cload}
CLn outn 0 {cload}
.control
set num_threads=1
* Mismatch Monte Carlo of the demodulator's switches: per sample the transient of
* bench/tran.ctl (the DDA's outputs at rest) and the output's average over the second
* chopper period: the DC the switches' charge injection and on-resistance mismatch leave.
* An offset of a few uV read from a transient needs a tolerance that resolves it: reltol
* 1e-6 (at the default 1e-3 each sample carried about 1 uV of integration error; KIT_NOTES).
* `reset` restores the default options, so each sample sets it again. The print step (the
* largest step) 2 ns, a count.
setplot const
let n = 40
let os = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed 11
repeat 40
  reset
  option reltol=1e-6
  tran 2n 2.1u
  let vo = v(outp)-v(outn)
  meas tran vavg avg vo from=1.0055u to=2.0055u
  let os[k] = vavg*1e6
  let k = k + 1
  destroy all
end
let m = mean(os)
let s = sqrt(mean((os-m)^2)*n/(n-1))
let offset_out_uv = abs(m) + 3*s
let offset_out_mean_uv = m
let offset_out_sigma_uv = s
* Resolved? The same seed again, the first 10 samples once more at a tolerance ten times
* tighter (reltol 1e-7): |mean| + 3 sigma of those 10 at both tolerances, and how far it moved
let nc = 10
let oc = vector(nc)
let ob = vector(nc)
let k = 0
setseed 11
repeat 10
  reset
  option reltol=1e-7
  tran 2n 2.1u
  let vo = v(outp)-v(outn)
  meas tran vavg avg vo from=1.0055u to=2.0055u
  let oc[k] = vavg*1e6
  let ob[k] = os[k]
  let k = k + 1
  destroy all
end
let mb = mean(ob)
let sb = sqrt(mean((ob-mb)^2)*nc/(nc-1))
let mc = mean(oc)
let sc = sqrt(mean((oc-mc)^2)*nc/(nc-1))
let offset_conv_uv = abs((abs(mb) + 3*sb) - (abs(mc) + 3*sc))
let mc_runs = n
echo PAVO offset_out_uv = $&offset_out_uv
echo PAVO offset_out_mean_uv = $&offset_out_mean_uv
echo PAVO offset_out_sigma_uv = $&offset_out_sigma_uv
echo PAVO offset_conv_uv = $&offset_conv_uv
echo PAVO mc_runs = $&mc_runs
.endc
.end
