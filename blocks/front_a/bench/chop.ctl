* expect: ch_e10k_nv ch_e1m_nv ch_noise_slope c_node_ac_ff gain_chop chop_done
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
*     demodulator, 4-250 kHz, over the chopped gain (block.yaml edges.chop): {record_frames}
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
let tstop = {record_frames}*16u + 4u
set tst = "$&tstop"
let ns = floor(tstop/dt) + 2
let tv = vector(ns)*dt
settype time tv
setscale tv
setseed {mc_seed}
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
* capacitance from the ac above; Cs = 2 C0 + Cp = {c_sense} F), from 20 ns after each
* release (RSTB rises at 877 ns into each 16 us frame, bench/clk_frame.sub) to the next reset
let nfr = floor(tstop/16u) + 1
let kt = sqrt(1.380649e-23*300.15*$cnode)/{c_sense}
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
