* expect: offset_nom_uv tran_done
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
