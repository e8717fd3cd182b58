* expect: gain_resp node_step c_node_ac_ff resp_done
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
