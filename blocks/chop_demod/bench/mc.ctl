* expect: offset_out_uv offset_out_mean_uv offset_out_sigma_uv offset_conv_uv mc_runs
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
let n = {mc_runs}
let os = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {mc_seed}
repeat {mc_runs}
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
setseed {mc_seed}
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
