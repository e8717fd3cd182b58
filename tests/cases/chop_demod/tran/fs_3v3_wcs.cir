* PAVO chop_demod bench=tran corner=fs_3v3_wcs (written by pavo.benches; regenerate, do not edit)
* expect: offset_nom_uv tran_done
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3.3 vcm=2.28 cload=2e-13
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
* Two chopper periods with the DDA's outputs at rest (vid = 0): what the demodulator's own
* switching leaves at its output, averaged over the second period (the first settles from
* the operating point). The print step (the largest internal step) is 0.1 ns, a count.
tran 0.1n 2.1u
let vo = v(outp)-v(outn)
meas tran vavg avg vo from=1.0055u to=2.0055u
let offset_nom_uv = vavg*1e6
echo PAVO offset_nom_uv = $&offset_nom_uv
let n_d1 = v(d1)/v(vdd)
let n_d1b = v(d1b)/v(vdd)
let n_d2 = v(d2)/v(vdd)
let n_d2b = v(d2b)/v(vdd)
let c_d1 = -i(vd1)/v(vdd)
let c_d1b = -i(vd1b)/v(vdd)
let c_d2 = -i(vd2)/v(vdd)
let c_d2b = -i(vd2b)/v(vdd)
write tran.raw n_d1 n_d1b n_d2 n_d2b c_d1 c_d1b c_d2 c_d2b v(outp) v(outn) vo
echo PAVO tran_done = 1
.endc
.end
