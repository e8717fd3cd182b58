* PAVO front_a bench=mc corner=ff_3v3_bcs (written by pavo.benches; regenerate, do not edit)
* expect: gain_mc off_out_mean_uv off_out_sigma_uv off_amp_mean_uv off_amp_sigma_uv mc_runs mc_s1_uv mc_s2_uv
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.include dut.spice
.param vdd=3.3 vcm=1.4 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* MEMS sensor: differential half bridges C0+-dC, parasitic Cp (bench part)
.subckt mems_sensor_bal VM VMN SP SN
Ca VM SP 2e-14
Cb VMN SP 2e-14
Cc VM SN 2e-14
Cd VMN SN 2e-14
Cps SP 0 2e-14
Cpn SN 0 2e-14
.ends mems_sensor_bal
* front_a front end, framed (clkgen's body replaced by bench/clk_frame.sub: clkgen's own
* frame as ideal sources, a reset every 16 chopper periods): VR = {vcm}, VH and VL = VR +- 1 V
* (the sensor model's Vm), the balanced sensor (dC = 0: nothing but offset at the output),
* {cload} on each drive electrode and each output. In series with each side of the sensor a
* test signal v(vsig)/4 (v(vm) - v(vmn)), 0 unless a bench sets vsig (a square wave in step
* with the modulation, as a sensor dC gives: v_oc = +-vsig; bench/mc.ctl reads the chopped
* gain with it). The sense nodes start at their reset
* level (.ic, so that the servo starts from its operating point with the nodes where the
* resets hold them); the frame starts at t = 0 with the first reset at 0.63 us
Vvr vr 0 {vcm}
Vvh vh 0 {vcm+1}
Vvl vl 0 {vcm-1}
Vclk clk 0 0
Vsig vsig 0 0
Xs vm vmn spx snx mems_sensor_bal
Bsp sp spx V = v(vsig)/4*(v(vm)-v(vmn))
Bsn sn snx V = -v(vsig)/4*(v(vm)-v(vmn))
X1 vdd vss clk vh vl vr vm vmn sp sn outp outn front_a
CLm vm 0 {cload}
CLmn vmn 0 {cload}
CLp outp 0 {cload}
CLn outn 0 {cload}
.ic v(sp)={vcm-0.1} v(sn)={vcm-0.1}
.nodeset v(x1.ap)={vdd-1.0} v(x1.an)={vdd-1.0}
.control
set num_threads=1
set filetype=ascii
* Residual offset, the row's own definition: 40 runs of the chopped transient, each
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
setseed 11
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
let n = 40
let vo = vector(n)
let va = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed 11
repeat 40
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
  echo PAVO_PROGRESS mc run $&k of 40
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
* them again to the last digit (tests/test_schematic.py), without running all 40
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
.end
