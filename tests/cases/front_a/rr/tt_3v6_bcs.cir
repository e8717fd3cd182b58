* PAVO front_a bench=rr corner=tt_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: psrr_1m_db psrr_10k_db cmrr_1m_db cmrr_10k_db
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=2e-13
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
* front_a front end, held (clkgen's body replaced by bench/clk_held.sub: the modulator in
* phase 1, the demodulator straight, the reset off): the sensor model with its signal dC
* (ports VM VMN SP SN) driven by an ideal Vm (ac 1) on VH and its negative on VL through the
* held modulator (Vcmi, ac 0 unless the rr bench drives it, moves both together: a common
* mode); each sense node biased to VR by a noiseless 1 Gohm, the reset's DC stand-in in a
* static bench (the reset's own noise, kT/C at each release, joins in the chopped bench);
* {cload} on each drive electrode and on each output (the VGA's input until it is drawn)
Vvr vr 0 {vcm}
Vm vmd 0 dc 0 ac 1
Vcmi cmi 0 dc 0 ac 0
Evh vh 0 vol='{vcm+1} + v(vmd) + v(cmi)'
Evl vl 0 vol='{vcm-1} - v(vmd) + v(cmi)'
Vclk clk 0 0
Xs vm vmn sp sn mems_sensor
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
* Supply and common-mode rejection, the stretch rows, held (bench/held.cir: every switch in
* one state), at the chopping frequency (1 MHz: what the chopper sees) and at baseband
* (10 kHz): the gain from v_oc (k_oc Vm, k_oc = 0.0666667) to DP-DN over the gain from VDD,
* and over the gain from a common mode of both drive electrodes (VH and VL together), to
* the same differential output. The schematic is symmetric: its differential output sees
* neither, and the ratios are as large as the arithmetic allows; the extracted netlist's
* asymmetry, and mismatch, set them.
ac dec 10 1k 10meg
let hs = mag(v(x1.dp)-v(x1.dn))/0.0666667
alter @vm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1k 10meg
let hp = mag(v(x1.dp)-v(x1.dn))
alter @vdd[acmag] = 0
alter @vcmi[acmag] = 1
ac dec 10 1k 10meg
let hc = mag(v(x1.dp)-v(x1.dn))
* dec 10 from 1 kHz: points 10 and 30 are 10 kHz and 1 MHz; a floor of 1e-15 V/V keeps
* an exactly symmetric circuit's zero finite (300 dB)
let psrr_10k_db = db(ac1.hs[10]/(ac2.hp[10] + 1e-15))
let psrr_1m_db = db(ac1.hs[30]/(ac2.hp[30] + 1e-15))
let cmrr_10k_db = db(ac1.hs[10]/(hc[10] + 1e-15))
let cmrr_1m_db = db(ac1.hs[30]/(hc[30] + 1e-15))
echo PAVO psrr_1m_db = $&psrr_1m_db
echo PAVO psrr_10k_db = $&psrr_10k_db
echo PAVO cmrr_1m_db = $&cmrr_1m_db
echo PAVO cmrr_10k_db = $&cmrr_10k_db
.endc
.end
