* expect: offset_mv offset_mean_mv offset_sigma_mv mc_runs
.control
set num_threads=1
* Mismatch Monte Carlo on every device (the *_mismatch sections), outputs held: per sample
* the short-circuit current at vid = 0 and its slope from a 10 mV step; the input offset is
* the input that zeroes the current, -i0/gm. With the loop closed in amp_a the DDA's output
* settles at minus this offset.
setplot const
let n = {mc_runs}
let vos = vector(n)
let i0 = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {mc_seed}
repeat {mc_runs}
  reset
  alter vid dc=0
  op
  let i0[k] = (i(vop)-i(von))/2
  alter vid dc=10m
  op
  let vos[k] = -i0[k]*10m/((i(vop)-i(von))/2 - i0[k])
  let k = k + 1
end
let m = mean(vos)
let s = sqrt(mean((vos-m)^2)*n/(n-1))
let offset_mv = (abs(m) + 3*s)*1e3
let offset_mean_mv = m*1e3
let offset_sigma_mv = s*1e3
let mc_runs = k
echo PAVO offset_mv = $&offset_mv
echo PAVO offset_mean_mv = $&offset_mean_mv
echo PAVO offset_sigma_mv = $&offset_sigma_mv
echo PAVO mc_runs = $&mc_runs
.endc
