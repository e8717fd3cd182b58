* PAVO chop_mod bench=tran corner=fs_3v3_wcs (written by pavo.benches; regenerate, do not edit)
* expect: idd_ua tran_done
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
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
* chop_mod front end: the modulator driving the MEMS sensor model (ports VM VMN SP SN).
* References VH, VL = VR +- Vm around the sense nodes' reset level VR = {vcm}, Vm = 1 V (the
* sensor model's amplitude, pavo.sensor). Phases as clkgen gives them: 1 MHz, 1 ns edges,
* 6 ns between one phase's mid-rail fall and the other's rise (clkgen's least non-overlap
* is 1.5 ns, its most 20 ns): P1 high from the start, falls at 49.5 ns (a short first half:
* the operating point has nothing to settle), P2 rises at 55.5 ns and falls at 549.5 ns, P1
* rises again at 555.5 ns and falls at 1049.5 ns.
* Each drive electrode carries {cload} of its own (wiring, stator); each sense node the
* DDA's input (80 fF, dda_in at tt) and the 1 Gohm stand-in for the reset (its time
* constant, 140 us, holds the node over the few us the benches run).
Vh vh 0 {vcm+1}
Vl vl 0 {vcm-1}
Vp1 p1 0 pulse({vdd} 0 49n 1n 1n 505n 1u)
Vp1b p1b 0 pulse(0 {vdd} 49n 1n 1n 505n 1u)
Vp2 p2 0 pulse(0 {vdd} 55n 1n 1n 493n 1u)
Vp2b p2b 0 pulse({vdd} 0 55n 1n 1n 493n 1u)
X1 vh vl p1 p1b p2 p2b vdd vss vm vmn chop_mod
CLm vm 0 {cload}
CLmn vmn 0 {cload}
Xs vm vmn sp sn mems_sensor
Cinp sp 0 80f
Cinn sn 0 80f
Rbp sp vcm 1e9
Rbn sn vcm 1e9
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
.end
