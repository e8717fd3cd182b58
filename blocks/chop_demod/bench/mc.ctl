* expect: offset_out_uv offset_out_mean_uv offset_out_sigma_uv mc_runs
.control
set num_threads=1
* Mismatch Monte Carlo of the demodulator's switches: per sample the transient of
* bench/tran.ctl (the DDA's outputs at rest) and the output's average over the second
* chopper period: the DC the switches' charge injection and on-resistance mismatch leave.
* The print step 2 ns: the average moved by 4 % between 0.2 and 2 ns on a planted 4x switch
* (400 uV), far below what the row tells apart.
setplot const
let n = {mc_runs}
let os = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {mc_seed}
repeat {mc_runs}
  reset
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
let mc_runs = n
echo PAVO offset_out_uv = $&offset_out_uv
echo PAVO offset_out_mean_uv = $&offset_out_mean_uv
echo PAVO offset_out_sigma_uv = $&offset_out_sigma_uv
echo PAVO mc_runs = $&mc_runs
.endc
