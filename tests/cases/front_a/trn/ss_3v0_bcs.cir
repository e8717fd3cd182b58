* PAVO front_a bench=trn corner=ss_3v0_bcs (written by pavo.benches; regenerate, do not edit)
* expect: e10k_nv e1m_nv noise_slope psd_noise_1m trn_done
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3 vcm=1.4 cload=2e-13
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
* front_a front end for the static transient-noise check (bench/trn.ctl, trnlf.ctl): held.cir's
* (every switch in one state, the sense nodes on their noiseless 1 Gohm bias) with the
* lumped input noise of noisy.cir in series with the balanced sensor, + half on SP and -
* half on SN: white (nw) and 1/f (nine first-order sections f1..f9, poles 1 kHz sqrt(10)^k),
* from the file the control writes with the project's seed; Vnt (ac 1, 0 V) is the .noise
* input there, so that inoise is referred to v_oc by construction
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
Xs vm vmn spx snx mems_sensor_bal
Bsp sp spx V = 0.5*v(nz)
Bsn sn snx V = -0.5*v(nz)
Rbp sp vr 1e9 noisy=0
Rbn sn vr 1e9 noisy=0
X1 vdd vss clk vh vl vr vm vmn sp sn outp outn front_a
CLm vm 0 {cload}
CLmn vmn 0 {cload}
CLp outp 0 {cload}
CLn outn 0 {cload}
.nodeset v(x1.ap)={vdd-1.0} v(x1.an)={vdd-1.0}
.control
set num_threads=1
set filetype=ascii
set wr_singlescale
* The noise bench's step (b), checked at 1 MHz: the lumped sources sized from .noise on the
* held case (bench/held_noisy.cir, every switch in one state), then a transient of the same
* held case with only those sources (a transient adds no device noise), its output density
* from an FFT (block.yaml edges.trn) against .noise's over the same band, 0.5 to 1.5 MHz.
let t0 = vector(2)
let z0 = vector(2)*0
settype time t0
setscale t0
wrdata noise.txt z0 z0 z0 z0 z0 z0 z0 z0 z0 z0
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
let e10k_nv = noise1.e10*1e9
let e1m_nv = e1m*1e9
let noise_slope = al
echo PAVO e10k_nv = $&e10k_nv
echo PAVO e1m_nv = $&e1m_nv
echo PAVO noise_slope = $&noise_slope
* .noise's output density over the band the FFT averages (nV^2/Hz)
noise v(x1.dp,x1.dn) vnt lin 41 0.5meg 1.5meg
setplot noise5
let psd_noise_1m = mean(onoise_spectrum^2)*1e18
echo PAVO psd_noise_1m = $&psd_noise_1m
setplot const
* the record: 20 ns a sample (the transient's largest step; the white density is flat to
* well above the band, 1/(2 dt) = 25 MHz), 100 us. At 40 ns the check read 1.0 dB low
* (0.2 dB at 20 ns, 0.2 at 10 ns)
let dt = 20n
let ns = floor(100u/dt) + 2
let tv = vector(ns)*dt
settype time tv
setscale tv
setseed 11
* the nine sections calibrated at 10 kHz: their sum there with unit weights, so that the
* bank gives A/f^al exactly at 10 kHz (for a slope near 2 the nine alone fall short by up to
* 3 dB: the power of the poles below 1 kHz is missing)
let bank = 0
foreach fk 1e3 3.16228e3 1e4 3.16228e4 1e5 3.16228e5 1e6 3.16228e6 1e7
  let bank = bank + 1/($fk^noise3.al)/(1 + (10e3/$fk)^2)
end
let c1f = 1/(10e3^noise3.al)/bank
let g0 = sgauss(tv)*sqrt(noise3.ww/(2*dt))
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
reset
* the long transients keep only what they read (the extracted netlist's thousands of nodes
* at every step cost memory and time)
save x1.dp x1.dn
tran 20n 100u 0 20n
let x = v(x1.dp)-v(x1.dn)
write trn.raw x
echo PAVO trn_done = 1
.endc
.end
