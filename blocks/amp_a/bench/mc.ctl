* expect: offset_out_mv offset_mean_mv offset_sigma_mv mc_runs
.control
set num_threads=1
* Mismatch Monte Carlo on every device of the DDA and the servo (the *_mismatch sections),
* the loop closed: per sample the output at vid = 0. The servo cancels the DDA's offset and
* leaves its own (input-referred) offset, plus the DDA's over the loop gain, at the output.
setplot const
let n = {mc_runs}
let vo = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {mc_seed}
repeat {mc_runs}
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
