* expect: idd_ua tran_done
.control
set num_threads=1
set filetype=ascii
* One chopper period from the operating point (phase 1 on): P1 falls at 49.5 ns and 1049.5 ns,
* P2 rises at 55.5 ns and falls at 549.5 ns, P1 rises at 555.5 ns. The print step (the largest
* internal step) is 0.1 ns, a count: 1.06 us / 0.1 ns. reltol 1e-6, as the Monte Carlo's:
* the mismatch-free differential charge it reads at each fall is what the Monte Carlo's mean
* is held against (figures.py), a few uV on the sense nodes
option reltol=1e-6
tran 0.1n 1.06u
* the supply current: what the references deliver to raise the electrodes (VH sources it; VL
* sinks it to ground, which costs the supply nothing), and VDD's, over one whole period (P2's
* rise to its next: each electrode raised once)
meas tran ivh avg i(vh) from=0.0555u to=1.0555u
meas tran ivdd avg i(vdd) from=0.0555u to=1.0555u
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
