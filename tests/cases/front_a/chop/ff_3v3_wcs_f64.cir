* PAVO front_a bench=chop corner=ff_3v3_wcs (written by pavo.benches; regenerate, do not edit)
* expect: ch_e10k_nv ch_e1m_nv ch_noise_slope c_node_ac_ff gain_chop chop_done
.lib cornerMOShv.lib mos_ff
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
* The noise bench's three steps on one deck (issue: the brief's noise bench):
* (a) .noise with every switch held in one state: the frame's own state at t = 0 (P2 and
*     D2 on, the reset off; the sense nodes on their noiseless 1 Gohm bias): the density
*     referred to the lumped source Vnt, a v_oc in series with the sensor, at 10 kHz and 1 MHz;
* (b) sources sized from it, lumped in series with the sensor (bench/noisy.cir): white w
*     plus A/f^al below (the fit below); their check against .noise by a transient's FFT is
*     the static benches trn and trnlf;
* (c) the chopped transient with those sources and the reset's kT/C, its FFT after the
*     demodulator, 4-250 kHz, over the chopped gain (block.yaml edges.chop): 64
*     frames (spec corners.record_frames, by run form). It is the second method beside the
*     computed figure (bench/resp.ctl): the record's own kT/C levels through the computed
*     responses, with the computed amplifier share, must give its density (figures.py).
* The amplifier's lumped source sits in series with the sensor, where the reset would sample
* it at each release as it samples kT/C: a transistor's noise is not sampled so. Its value at
* each release is held (bench/noisy.cir, Bth/Chz) and added back after the release, so that
* the node follows the source as if no reset had held it: the sampled part is taken out.
* The filesources read their files at the first analysis: a placeholder first.
let t0 = vector(2)
let z0 = vector(2)*0
settype time t0
setscale t0
wrdata noise.txt z0 z0 z0 z0 z0 z0 z0 z0 z0 z0
wrdata ktc.txt z0 z0
* (a)
* .noise referred to the lumped source Vnt: white w from 1 MHz; below, the servo's high-pass
* makes the density fall faster than 1/f, so the low-frequency part is A/f^al with al from
* the 5 and 15 kHz points and A through 10 kHz: e(f)^2 = w + A/f^al (0.5 <= al <= 1.9)
noise v(x1.dp,x1.dn) vnt lin 3 5k 15k
setplot noise1
let e5 = inoise_spectrum[0]
let e10 = inoise_spectrum[1]
let e15 = inoise_spectrum[2]
noise v(x1.dp,x1.dn) vnt lin 2 1meg 2meg
setplot noise3
let e1m = inoise_spectrum[0]
let ww = e1m^2
let al = ln((noise1.e5^2 - ww)/(noise1.e15^2 - ww))/ln(3)
if al < 0.5
  let al = 0.5
end
if al > 1.9
  let al = 1.9
end
let aa = (noise1.e10^2 - ww)*(10e3^al)
if aa < 0
  let aa = 0
end
* the node's own capacitance (the kT/C's C, in this netlist and view): a differential ac
* current into the sense nodes at 1 MHz, C = 2/(w |v(sp) - v(sn)|) per node
alter @icnp[acmag] = 1
alter @icnn[acmag] = 1
ac lin 1 1meg 1meg
let c_node_ac = 2/(2*pi*1e6*mag(v(sp)-v(sn)))
let c_node_ac_ff = c_node_ac*1e15
echo PAVO c_node_ac_ff = $&c_node_ac_ff
set cnode = "$&c_node_ac"
alter @icnp[acmag] = 0
alter @icnn[acmag] = 0
setplot noise3
let ch_e10k_nv = noise1.e10*1e9
let ch_e1m_nv = e1m*1e9
let ch_noise_slope = al
echo PAVO ch_e10k_nv = $&ch_e10k_nv
echo PAVO ch_e1m_nv = $&ch_e1m_nv
echo PAVO ch_noise_slope = $&ch_noise_slope
* the chopped gain first, noiseless (the records are still the placeholder's zeros) and from
* a 1 mV test v_oc: the output's DC over one frame at the demodulator's output, before the
* low-pass (whose 157 kHz pole would take the band's upper part down against the DC gain
* that refers it). The noise run then has no test signal: its frame-rate gaps (the
* demodulator rests over two half periods a frame) made lines at 62.5 kHz and its
* multiples, which an FFT reads as noise
alter rbp = 1e15
alter rbn = 1e15
save x1.dp x1.dn
tran 20n 21u 0 20n
let vd0 = v(x1.dp)-v(x1.dn)
meas tran vdc avg vd0 from=5u to=21u
* (vsig = 1 mV, bench/noisy.cir)
let gain_chop = vdc/1m
echo PAVO gain_chop = $&gain_chop
set gch = $&gain_chop
setplot const
* the record: 20 ns a sample (the transient's largest step), to the transient's end: the
* step the 1 MHz check (bench/trn.ctl) holds within 1 dB; at 40 ns it read 1.0 dB low
let dt = 20n
let tstop = 64*16u + 4u
set tst = "$&tstop"
let ns = floor(tstop/dt) + 2
let tv = vector(ns)*dt
settype time tv
setscale tv
setseed 11
* white: density 2 sigma^2 dt; the A/f^al part: sections at f_k = 1 kHz * sqrt(10)^k, k = 0..8,
* each of density A c/f_k^al
* the nine sections calibrated at 10 kHz: their sum there with unit weights, so that the
* bank gives A/f^al exactly at 10 kHz (for a slope near 2 the nine alone fall short by up to
* 3 dB: the power of the poles below 1 kHz is missing)
let bank = 0
foreach fk 1e3 3.16228e3 1e4 3.16228e4 1e5 3.16228e5 1e6 3.16228e6 1e7
  let bank = bank + 1/($fk^noise3.al)/(1 + (10e3/$fk)^2)
end
let c1f = 1/(10e3^noise3.al)/bank
let sw = sqrt(noise3.ww/(2*dt))
let g0 = sgauss(tv)*sw
let g1 = sgauss(tv)*sqrt(noise3.aa*c1f/(1e3^noise3.al)/(2*dt))
let g2 = sgauss(tv)*sqrt(noise3.aa*c1f/(3.16228e3^noise3.al)/(2*dt))
let g3 = sgauss(tv)*sqrt(noise3.aa*c1f/(1e4^noise3.al)/(2*dt))
let g4 = sgauss(tv)*sqrt(noise3.aa*c1f/(3.16228e4^noise3.al)/(2*dt))
let g5 = sgauss(tv)*sqrt(noise3.aa*c1f/(1e5^noise3.al)/(2*dt))
let g6 = sgauss(tv)*sqrt(noise3.aa*c1f/(3.16228e5^noise3.al)/(2*dt))
let g7 = sgauss(tv)*sqrt(noise3.aa*c1f/(1e6^noise3.al)/(2*dt))
let g8 = sgauss(tv)*sqrt(noise3.aa*c1f/(3.16228e6^noise3.al)/(2*dt))
let g9 = sgauss(tv)*sqrt(noise3.aa*c1f/(1e7^noise3.al)/(2*dt))
* every record starts at 0: the transient's operating point is the .noise one's (a first
* sample of some mV through the 1/f sections' DC path left the extracted netlist's op unsolved)
let g0[0] = 0
let g1[0] = 0
let g2[0] = 0
let g3[0] = 0
let g4[0] = 0
let g5[0] = 0
let g6[0] = 0
let g7[0] = 0
let g8[0] = 0
let g9[0] = 0
wrdata noise.txt g0 g1 g2 g3 g4 g5 g6 g7 g8 g9
* the reset's kT/C: per node and frame a level D = sqrt(kT Ctot)/Cs (Ctot the node's own
* capacitance from the ac above; Cs = 2 C0 + Cp = 6e-14 F), from 20 ns after each
* release (RSTB rises at 877 ns into each 16 us frame, bench/clk_frame.sub) to the next reset
let nfr = floor(tstop/16u) + 1
let kt = sqrt(1.380649e-23*300.15*$cnode)/6e-14
* Each node's series source steps by the frame's level 20 ns after each release (1 ns ramps)
* and keeps it: the next reset holds the node at VR and takes the level's effect away, so the
* source is the running sum of the levels (a step back at each reset stopped the extracted
* netlist's transient); a last point far past the run (the filesource repeats its file)
let tk = vector(2*nfr + 2)
let kp = vector(2*nfr + 2)*0
let kn = vector(2*nfr + 2)*0
let tk[2*nfr + 1] = 1
let dp = sgauss(vector(nfr))*kt
let dn = sgauss(vector(nfr))*kt
let sp0 = 0
let sn0 = 0
let k = 0
repeat $&nfr
  let tk[2*k+1] = 896.5n + k*16u
  let kp[2*k+1] = sp0
  let kn[2*k+1] = sn0
  let sp0 = sp0 + dp[k]
  let sn0 = sn0 + dn[k]
  let tk[2*k+2] = 897.5n + k*16u
  let kp[2*k+2] = sp0
  let kn[2*k+2] = sn0
  let k = k + 1
end
let kp[2*nfr + 1] = sp0
let kn[2*nfr + 1] = sn0
settype time tk
setscale tk
wrdata ktc.txt kp kn
* (c)
reset
alter rbp = 1e15
alter rbn = 1e15
alter vsig dc=0
* keep only what is read (the extracted netlist's nodes at every step cost memory and time)
save x1.dp x1.dn ktp ktn
tran 20n $tst 0 20n
let vout = v(x1.dp)-v(x1.dn)
let x = vout/$gch
write chop.raw x vout ktp ktn
echo PAVO chop_done = 1
.endc
.end
