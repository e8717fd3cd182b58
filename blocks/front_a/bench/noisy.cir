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
