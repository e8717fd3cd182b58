* PAVO front_a bench=resp corner=ss_3v3_wcs (written by pavo.benches; regenerate, do not edit)
* expect: gain_resp node_step c_node_ac_ff resp_done
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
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
* front_a front end for the chopped noise (bench/chop.ctl): framed.cir's, and in series with
* each side of the balanced sensor one behavioural source (a bench part) that carries
*  - half the lumped input noise nz, + on SP and - on SN: the amplifier's noise referred to
*    the sensor's v_oc (spec noise_reference), white (nw) and 1/f (nine first-order sections
*    f1..f9: 1 ohm into C_k, poles f_k = 1 kHz sqrt(10)^k, two per decade from 1 kHz to 10 MHz, bench/chop.ctl), from files the
*    control writes with the project's seed (ngspice's trnoise is not repeatable); its value
*    at each release is held and added back (bench/chop.ctl says why);
*  - the reset's kT/C: a fresh random level per node and frame, a step of the source (ktp,
*    ktn) 20 ns after each release that the source keeps (the next reset holds the node at VR
*    and takes its effect away: the source is the levels' running sum); a step of
*    D moves the floating node by D Cs/Ctot, so D = sqrt(kT Ctot)/Cs gives the node
*    sqrt(kT/Ctot) (bench/chop.ctl sizes it);
*  - a small test signal: v(vsig)/4 (v(vm) - v(vmn)) per side (vsig = 1 mV), a square wave in
*    step with the modulation, as a sensor dC gives: v_oc = +-1 mV, whence the chopped gain
*    (its own run: bench/chop.ctl sets vsig to 0 for the noise run).
* The 1 Gohm bias resistors hold the sense nodes for the static .noise at the start and are
* lifted to 1e15 before the transient (the reset alone holds the nodes there).
Vsig vsig 0 1m
Vvr vr 0 {vcm}
Vm vmd 0 dc 0 ac 1
Vvh vh vmd {vcm+1}
Emn vmnd 0 vmd 0 -1
Vvl vl vmnd {vcm-1}
Vclk clk 0 0
Anz %vd([nw 0 nf1 0 nf2 0 nf3 0 nf4 0 nf5 0 nf6 0 nf7 0 nf8 0 nf9 0]) nzsrc
.model nzsrc filesource (file="noise.txt" amploffset=[0 0 0 0 0 0 0 0 0 0] amplscale=[1 1 1 1 1 1 1 1 1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rf1 nf1 f1 1
Cf1 f1 0 0.000159155
Rf2 nf2 f2 1
Cf2 f2 0 5.03292e-05
Rf3 nf3 f3 1
Cf3 f3 0 1.59155e-05
Rf4 nf4 f4 1
Cf4 f4 0 5.03292e-06
Rf5 nf5 f5 1
Cf5 f5 0 1.59155e-06
Rf6 nf6 f6 1
Cf6 f6 0 5.03292e-07
Rf7 nf7 f7 1
Cf7 f7 0 1.59155e-07
Rf8 nf8 f8 1
Cf8 f8 0 5.03292e-08
Rf9 nf9 f9 1
Cf9 f9 0 1.59155e-08
Vnt nt 0 dc 0 ac 1
Bnz nz 0 V = v(nt)+v(nw)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)+v(f8)+v(f9)
Akt %vd([ktp 0 ktn 0]) ktsrc
.model ktsrc filesource (file="ktc.txt" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Xs vm vmn spx snx mems_sensor_bal
* the lumped source's value at each release, held (Bth tracks it while the reset holds the nodes,
* rsth: RST's timing of bench/clk_frame.sub, 1 ns edges) and added back from 20 ns after the
* release until 73 ns into the next reset, where the reset holds the node and takes the change
* (comp): the node then follows the source as if no reset had sampled it
Vrsth rsth 0 pwl(0 0 627n 0 628n 1 876n 1 877n 0 16000n 0) r=0
Vcomp comp 0 pwl(0 1 699.5n 1 700.5n 0 896.5n 0 897.5n 1 16000n 1) r=0
* (a track-and-hold of a smooth conductance, 1 S into 1 nF while rsth is high: a 1 ns track;
* an ideal switch element here stopped the extracted netlist's transient with 'timestep too small')
Enzh nzh 0 nz 0 0.5
Bth 0 hz I = v(rsth)*(v(nzh) - v(hz))
Chz hz 0 1n
Rhz hz 0 1e15
Bsp sp spx V = 0.5*v(nz) + v(hz)*v(comp) + v(ktp) + v(vsig)/4*(v(vm)-v(vmn))
Bsn sn snx V = -0.5*v(nz) - v(hz)*v(comp) + v(ktn) - v(vsig)/4*(v(vm)-v(vmn))
* ac current into each sense node (0 unless a bench drives them: the node's capacitance)
Icnp 0 sp dc 0 ac 0
Icnn 0 sn dc 0 ac 0 180
Rbp sp vr 1e9 noisy=0
Rbn sn vr 1e9 noisy=0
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
set wr_singlescale
* The chopped noise computed from the circuit (bench/noisy.cir with zero noise records; its
* figures in block.yaml edges.resp and figures.py):
* (1) the amplifier's share: .noise with every switch in the frame's state at t = 0 (P2 and
*     D2 on, the reset off, the sense nodes on their noiseless 1 Gohm), the output density at
*     the demodulator's output DP-DN from 1 kHz to 100 MHz (resp_noise.raw). The demodulator
*     multiplies it by the frame's pattern m(t) (+1 in D1, -1 in D2, 0 in the rest slots):
*     its baseband density is sum_n |c_n|^2 S(f - n/T), c_n the pattern's Fourier series over
*     the 16 us frame (edges measure 'chopped'; the pattern is read from this deck's transient);
* (2) the reset's share: the chain is linear in the kT/C level each release leaves on each
*     node. Three noiseless transients over four frames, the same 1 mV test v_oc in each (the
*     chopped gain): run 0 with no level, run p with a 1 mV series level on SP from 20 ns
*     after the first release (897 ns; the next reset, at 16.627 us, takes it away), run n
*     the same on SN. (p - 0)/1 mV and (n - 0)/1 mV at DP-DN are the responses h_p, h_n to a
*     unit level (the servo's correction and its unwinding after the next reset included; the
*     chopping ripple and the servo's start cancel in the difference); a level D per node and
*     frame of variance s^2 gives the density 2 s^2 (|H_p|^2 + |H_n|^2)/T (edges measure
*     'frame_noise'). s^2 = kT Ctot / Cs^2 (a series step D moves the floating node by
*     D Cs/Ctot: the node's kT/C), Ctot from the node's own step in the same runs: (p - n) on
*     SP-SN 200 ns after the level's start is 2 mV Cs/Ctot (node_step, figures.py).
* Steps of 50 ns at most (the transients' grid, resampled by linearize onto one 50 ns grid so
* that the runs subtract point by point), ngspice's default reltol: reltol 1e-4 and 100 ns steps
* gave the same shares to 0.3 % at tt on the schematic, reltol 1e-4 in 40 % more time.
let t0 = vector(2)
let z0 = vector(2)*0
settype time t0
setscale t0
wrdata noise.txt z0 z0 z0 z0 z0 z0 z0 z0 z0 z0
wrdata ktc.txt z0 z0
* the node's capacitance a second way (figures.py holds it against node_step's): a
* differential ac current into the sense nodes at 1 MHz, C = 2/(w |v(sp) - v(sn)|) per node
alter @icnp[acmag] = 1
alter @icnn[acmag] = 1
ac lin 1 1meg 1meg
let c_node_ac_ff = 2/(2*pi*1e6*mag(v(sp)-v(sn)))*1e15
echo PAVO c_node_ac_ff = $&c_node_ac_ff
alter @icnp[acmag] = 0
alter @icnn[acmag] = 0
* (1)
noise v(x1.dp,x1.dn) vnt dec 20 1k 100meg
setplot noise1
write resp_noise.raw onoise_spectrum
* (2) run 0
alter rbp = 1e15
alter rbn = 1e15
alter vsig dc=1m
save x1.dp x1.dn sp sn @r.x1.xck.rpat_d1[i] @r.x1.xck.rpat_d2[i]
tran 50n 64.6u 0 50n
linearize
set p0 = "$curplot"
let vd = v(x1.dp)-v(x1.dn)
let spd = v(sp)-v(sn)
* the chopped gain: the output's DC per volt of v_oc over one whole frame, reset to reset
meas tran vdc avg vd from=16.627u to=32.627u
let gain_resp = vdc/1m
echo PAVO gain_resp = $&gain_resp
* run p: a 1 mV level on SP over the first frame
setplot const
* the level steps in 20 ns after the release (1 ns ramp) and stays: the next reset holds the
* node at VR and takes the level's effect away, as it takes each kT/C level away (a step back
* at the reset stopped the extracted netlist's transient at ff); a last point far past the run
* (the filesource repeats its file from its last point on)
let tk = vector(4)
let kp = vector(4)*0
let kn = vector(4)*0
let tk[1] = 896.5n
let tk[2] = 897.5n
let tk[3] = 1
let kp[2] = 1m
let kp[3] = 1m
settype time tk
setscale tk
wrdata ktc.txt kp kn
reset
alter rbp = 1e15
alter rbn = 1e15
alter vsig dc=1m
save x1.dp x1.dn sp sn
tran 50n 64.6u 0 50n
linearize
set pp = "$curplot"
let vd = v(x1.dp)-v(x1.dn)
let spd = v(sp)-v(sn)
* run n: the same level on SN
setplot const
let kn[2] = 1m
let kn[3] = 1m
let kp[2] = 0
let kp[3] = 0
settype time tk
setscale tk
wrdata ktc.txt kp kn
reset
alter rbp = 1e15
alter rbn = 1e15
alter vsig dc=1m
save x1.dp x1.dn sp sn
tran 50n 64.6u 0 50n
linearize
let vd = v(x1.dp)-v(x1.dn)
let spd = v(sp)-v(sn)
* the responses on run n's grid (the three grids are the same 50 ns steps), per volt of level
let hp = ({$pp}.vd - {$p0}.vd)/1m
let hn = (vd - {$p0}.vd)/1m
let dnode = ({$pp}.spd - spd)/2m
* each phase's level over its 1 Tohm, in units of its high level
let pa = {$p0}.@r.x1.xck.rpat_d1[i]
let pa = pa/vecmax(pa)
let pb = {$p0}.@r.x1.xck.rpat_d2[i]
let pb = pb/vecmax(pb)
* (levels, not currents: the raw file names a current vector i(...))
settype voltage pa pb
meas tran node_step find dnode at=1.097u
echo PAVO node_step = $&node_step
write resp.raw hp hn dnode pa pb
echo PAVO resp_done = 1
.endc
.end
