* expect: idd_ua tran_done
.control
set num_threads=1
set filetype=ascii
* Two chopper periods from the operating point (phase 1 on): P1 falls at 0.4995 and 1.4995 us,
* P2 rises at 0.5055 and 1.5055 us and falls at 0.9995 us, P1 rises at 1.0055 us. The print
* step (the largest internal step) is 0.1 ns, a count: 2.1 us / 0.1 ns.
tran 0.1n 2.1u
* the supply current: what the references deliver to raise the electrodes (VH sources it; VL
* sinks it to ground, which costs the supply nothing), and VDD's, over the two periods
meas tran ivh avg i(vh) from=0.05u to=2.05u
meas tran ivdd avg i(vdd) from=0.05u to=2.05u
let idd_ua = -(ivh + ivdd)*1e6
echo PAVO idd_ua = $&idd_ua
* the phases as fractions of VDD (one threshold at every supply); the charge each clock
* pin draws per volt of its swing (its load on clkgen, read per rise by pavo.edges)
let n_p1 = v(p1)/v(vdd)
let n_p1b = v(p1b)/v(vdd)
let n_p2 = v(p2)/v(vdd)
let n_p2b = v(p2b)/v(vdd)
let c_p1 = -i(vp1)/v(vdd)
let c_p1b = -i(vp1b)/v(vdd)
let c_p2 = -i(vp2)/v(vdd)
let c_p2b = -i(vp2b)/v(vdd)
let vsd = v(sp)-v(sn)
write tran.raw n_p1 n_p1b n_p2 n_p2b c_p1 c_p1b c_p2 c_p2b v(vm) v(vmn) v(sp) v(sn) vsd
echo PAVO tran_done = 1
.endc
