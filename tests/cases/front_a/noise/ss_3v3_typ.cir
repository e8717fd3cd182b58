* PAVO front_a bench=noise corner=ss_3v3_typ (written by pavo.benches; regenerate, do not edit)
* expect: noise_static_nv noise_static_10k_nv noise_static_zf gain_oc_1m
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3.3 vcm=1.4 cload=2e-13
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
* The noise bench's step (a): .noise on the signal path with every switch held in one state
* (bench/held.cir: the modulator in phase 1, the demodulator straight, the reset off, the
* sense nodes on a noiseless 1 Gohm), at the demodulator's output DP-DN (the low-pass after
* it only narrows the band), referred to the sensor's v_oc: onoise / |dV(DP-DN)/dv_oc|,
* v_oc = k_oc Vm, k_oc = 0.0666667 (spec noise_reference; the shared noise bench's referral)
ac dec 10 1k 100meg
let hvm = mag((v(x1.dp)-v(x1.dn))/v(vmd))
meas ac hvm_1m find hvm at=1e6
meas ac hvm_10k find hvm at=10e3
let gain_oc_1m = hvm_1m/0.0666667
echo PAVO gain_oc_1m = $&gain_oc_1m
* dec 10 from 1 kHz: points 10 and 30 are 10 kHz and 1 MHz exactly
noise v(x1.dp,x1.dn) vm dec 10 1k 100meg
setplot noise1
let on10k = onoise_spectrum[10]
let on1m = onoise_spectrum[30]
let noise_static_nv = on1m/ac1.hvm_1m*0.0666667*1e9
let noise_static_10k_nv = on10k/ac1.hvm_10k*0.0666667*1e9
* capacitance resolution at Vm = 1 V: e (2 C0 + Cp)/(4 Vm) = e x 15 fF/V (zF/rtHz per nV/rtHz: 0.015)
let noise_static_zf = noise_static_nv*0.015
echo PAVO noise_static_nv = $&noise_static_nv
echo PAVO noise_static_10k_nv = $&noise_static_10k_nv
echo PAVO noise_static_zf = $&noise_static_zf
write noise_spectrum.raw onoise_spectrum inoise_spectrum
.endc
.end
