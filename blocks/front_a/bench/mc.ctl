* expect: gain_mc off_out_mean_uv off_out_sigma_uv off_amp_mean_uv off_amp_sigma_uv mc_runs mc_s1_uv mc_s2_uv
.control
set num_threads=1
set filetype=ascii
* Residual offset, the row's own definition: {mc_runs} runs of the chopped transient, each
* with a fresh mismatch draw on every device (the *_mismatch sections: switches, pairs,
* loads, servo), the sensor balanced (bench/framed.cir). Each starts from its operating
* point (the sense nodes at their reset level, the servo settled on its own DC offset), runs
* 37 us, and the output's DC after demodulation and the low-pass is its mean over the second
* frame, 21-37 us, one whole frame of clkgen (reset, rest slots and all). The servo needs the
* first frame to move from its unchopped operating point to the chopped one: over the same 40
* draws the first frame's mean (5-21 us) gave 12.5 uV at the sensor, the second 17.7 and the
* third (37-53 us) 17.6 (README, front_a). Steps of 50 ns at most: one draw gave the same
* second-frame mean to the microvolt as with 20 ns, in half the time. The amplifier's output
* (AP-AN) over the same frame is the offset before chopping. Both are referred to the
* sensor by the chopped gain, read first from a 1 mV test signal v_oc through the same frame
* on the seed's first draw (its output, about 14 mV, is a hundred times the offset's: the
* test run's own offset is left in); the seed is set again for the runs (figures.py).
setseed {mc_seed}
reset
alter vsig dc=1m
save outp outn
tran 50n 37u
meas tran g1 avg v(outp) from=21u to=37u
meas tran g2 avg v(outn) from=21u to=37u
let gain_mc = (g1 - g2)/1m
echo PAVO gain_mc = $&gain_mc
destroy all
setplot const
let n = {mc_runs}
let vo = vector(n)
let va = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed {mc_seed}
repeat {mc_runs}
  reset
  save outp outn x1.ap x1.an
  tran 50n 37u
  meas tran m1 avg v(outp) from=21u to=37u
  meas tran m2 avg v(outn) from=21u to=37u
  meas tran a1 avg v(x1.ap) from=21u to=37u
  meas tran a2 avg v(x1.an) from=21u to=37u
  let vo[k] = m1 - m2
  let va[k] = a1 - a2
  let k = k + 1
  echo PAVO_PROGRESS mc run $&k of {mc_runs}
  destroy all
end
setplot const
let mo = mean(vo)
let so = sqrt(mean((vo-mo)^2)*n/(n-1))
let ma = mean(va)
let sa = sqrt(mean((va-ma)^2)*n/(n-1))
let off_out_mean_uv = mo*1e6
let off_out_sigma_uv = so*1e6
let off_amp_mean_uv = ma*1e6
let off_amp_sigma_uv = sa*1e6
let mc_runs = k
* the first two samples' output DC, each alone: a repeat of the seed over two runs must give
* them again to the last digit (tests/test_schematic.py), without running all {mc_runs}
let mc_s1_uv = vo[0]*1e6
let mc_s2_uv = vo[1]*1e6
echo PAVO mc_s1_uv = $&mc_s1_uv
echo PAVO mc_s2_uv = $&mc_s2_uv
echo PAVO off_out_mean_uv = $&off_out_mean_uv
echo PAVO off_out_sigma_uv = $&off_out_sigma_uv
echo PAVO off_amp_mean_uv = $&off_amp_mean_uv
echo PAVO off_amp_sigma_uv = $&off_amp_sigma_uv
echo PAVO mc_runs = $&mc_runs
.endc
