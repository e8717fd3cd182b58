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
