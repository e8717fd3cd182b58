* PAVO front_a bench=bw corner=tt_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: gain_oc_db bw_mhz gain_out_db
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
set filetype=ascii
* Unchopped -3 dB bandwidth: the modulator and the demodulator held (bench/held.cir), the
* gain from the sensor's v_oc (k_oc Vm, k_oc = 0.0666667) to the demodulator's output DP-DN
* (before the output low-pass, whose 157 kHz pole only removes the chopping ripple after
* demodulation). The servo's high-pass sits in the kHz: the reference is the gain at 1 MHz,
* the chopping frequency; the bandwidth is where the gain falls 3 dB below it, above it.
ac dec 40 1k 1g
let h = mag((v(x1.dp)-v(x1.dn))/v(vmd))/0.0666667
let hdb = db(h)
let hodb = db(mag((v(outp)-v(outn))/v(vmd))/0.0666667)
meas ac gain_oc_db find hdb at=1e6
meas ac gain_out_db find hodb at=10e3
let g3 = gain_oc_db - 3
meas ac fbw when hdb=g3 fall=last
let bw_mhz = fbw/1e6
echo PAVO gain_oc_db = $&gain_oc_db
echo PAVO gain_out_db = $&gain_out_db
echo PAVO bw_mhz = $&bw_mhz
write bw.raw hdb hodb
.endc
.end
