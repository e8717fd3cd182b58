* PAVO chop_demod bench=ac corner=fs_3v0_bcs (written by pavo.benches; regenerate, do not edit)
* expect: bw_mhz c_eq_ff ron_ac_kohm c_in_ff
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3 vcm=2.28 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* chop_demod front end: the DDA's outputs as a first-order source, the demodulator, the VGA's
* input. The DDA: an ideal differential source vid (dc 0; ac 1 for the bandwidth) around its
* output common mode {vcm} (amp_a at tt), through its output resistance, 67 kohm: amp_a's
* worst extracted bandwidth, 7.87 MHz, into the 300 fF per output its bandwidth row is held
* into ("demodulator + VGA input"), all of its pole put on that load. Here the VGA's
* {cload} and the demodulator itself make the load. Phases as clkgen gives them: 1 MHz, 1 ns edges, 6 ns between one
* phase's mid-rail fall and the other's rise: D1 high from the start, falls at 499.5 ns, D2
* rises at 505.5 ns and falls at 999.5 ns, D1 rises again at 1005.5 ns.
Vid vid 0 dc 0 ac 1
Esp sp vcm vid 0 0.5
Esn sn vcm vid 0 -0.5
Rsp sp inp 67k
Rsn sn inn 67k
Vd1 d1 0 pulse({vdd} 0 499n 1n 1n 505n 1u)
Vd1b d1b 0 pulse(0 {vdd} 499n 1n 1n 505n 1u)
Vd2 d2 0 pulse(0 {vdd} 505n 1n 1n 493n 1u)
Vd2b d2b 0 pulse({vdd} 0 505n 1n 1n 493n 1u)
X1 inp inn d1 d1b d2 d2b vdd vss outp outn chop_demod
CLp outp 0 {cload}
CLn outn 0 {cload}
.control
set num_threads=1
set filetype=ascii
* Phase 1 held (the clocks' values at t = 0): the DDA model through the demodulator into the
* VGA's input, its -3 dB bandwidth. What the demodulator costs the DDA, as the capacitance
* that would give the same pole on the DDA's 67 kohm beside the VGA's 200 fF (block.yaml
* cload): its junctions, its wiring and its on-resistance (Ron CL / 67 kohm)
ac dec 40 10k 1g
let h = mag(v(outp)-v(outn))
let hdb = db(h)
meas ac h0 find hdb at=10e3
let h3 = h0 - 3
meas ac bw when hdb=h3 fall=1
let bw_mhz = bw/1e6
let c_eq_ff = (1/(2*pi*bw*67e3) - 200e-15)*1e15
* a second path to the on-resistance: at 10 MHz the voltage across the conducting gate over
* the current it carries into the load (jw CL v(outp); the gate's own junction at OUTP adds
* its few fF to the current)
let vsw = v(inp)-v(outp)
let isw = v(outp)*2*pi*frequency*200e-15
let rsw = mag(vsw/isw)
meas ac ron_ac find rsw at=10e6
let ron_ac_kohm = ron_ac/1e3
* what the demodulator and the VGA's input put on the DDA's output at 100 kHz, where the
* gate's resistance costs nothing: the input's capacitance Im(I/V)/w, I through the DDA
* model's 67 kohm (figures.py's second path to the load: C_in - 200 fF + Ron CL / 67 kohm)
let yin = ((v(sp)-v(inp))/67e3)/v(inp)
let cin = imag(yin)/(2*pi*frequency)
meas ac c_in find cin at=100e3
let c_in_ff = c_in*1e15
echo PAVO c_in_ff = $&c_in_ff
write ac.raw hdb
echo PAVO bw_mhz = $&bw_mhz
echo PAVO c_eq_ff = $&c_eq_ff
echo PAVO ron_ac_kohm = $&ron_ac_kohm
.endc
.end
