* PAVO rst_diode bench=hold corner=tt_3v0_wcs (written by pavo.benches; regenerate, do not edit)
* expect: hold_done
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3 vcm=1.4 cload=8e-14
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* MEMS sensor: differential half bridges C0+-dC, parasitic Cp (bench part)
.subckt mems_sensor VM VMN SP SN
Ca VM SP 2.1e-14
Cb VMN SP 1.9e-14
Cc VM SN 1.9e-14
Cd VMN SN 2.1e-14
Cps SP 0 2e-14
Cpn SN 0 2e-14
.ends mems_sensor
* rst_diode front end for the reset's held noise in time (bench/hold.ctl): the sense nodes as
* bench/node.cir (2 C0 + Cp + {cload} = 140 fF each, nothing else on them), reset as clkgen
* resets them: RSTB low for 250 ns every frame of 16 chopper periods (16 us), the first from
* 1.005 us (off the trnoise's 10 ns grid: an RSTB edge on a noise breakpoint stalled the step
* in one extracted corner); 64 frames. In clkgen's frame (counts of its 250 ns input clock from the frame's
* start) the reset is low over counts 2.5-3.5, so a frame starts 625 ns before RSTB falls.
* A random kT/C per reset: the reset level VR carries white noise (trnoise, 1 mV rms at
* points 10 ns apart) only while RSTB is low (an ideal behavioural source, a bench part,
* weighted by 1 - RSTB/VDD: no step in it at the edges), so
* each release samples a fresh random level through the real switch and holds it; 1 mV
* rather than kT/C's 172 uV keeps the samples far above the simulator's own error (the
* figures scale with the samples' measured variance).
* The windows (ideal pulses, bench parts) over which the front end sees a held sample, from
* each release: whold, the whole hold (release to the next reset, 15.75 us); wdem, the
* demodulator's 30 half periods (counts 6-66: from 875 ns after RSTB falls, 15 us; clkgen's
* balanced frame); wold, the demodulator's 31 half periods of the frame before issue 27
* (counts 4-66: 15.5 us), printed beside it.
Vnz nz 0 trnoise(1m 10n 0 0)
Vrb rstb 0 pulse({vdd} 0 1.005u 1n 1n 249n 16u)
Bvr vr 0 V = {vcm} + v(nz)*(1 - v(rstb)/{vdd})
Vm vm vcm 0
Emn vmn vcm vm vcm -1
Xs vm vmn sp sn mems_sensor
Cinp sp 0 {cload}
Cinn sn 0 {cload}
X1 vr rstb sp sn rst_diode
Vwh whold 0 pulse(0 1 1.255u 1p 1p 15.75u 16u)
Vwd wdem 0 pulse(0 1 1.88u 1p 1p 15u 16u)
Vwo wold 0 pulse(0 1 1.38u 1p 1p 15.5u 16u)
.control
set num_threads=1
set filetype=ascii
* 64 frames of reset and hold (bench/frames.cir), each sample random (trnoise: a fixed seed,
* then reset, so every run draws the same samples). The largest step 10 ns (a count: 1.025 ms
* / 10 ns), the trnoise's point spacing. The waveforms go to the raw file; the held samples'
* spread and the node's density through each window are read there (block.yaml edges).
setseed 11
reset
tran 10n 1.025m 0 10n
let x = v(sp) - v(vcm)
let n_rstb = v(rstb)/v(vdd)
write hold.raw x n_rstb v(whold) v(wdem) v(wold)
echo PAVO hold_done = 1
.endc
.end
