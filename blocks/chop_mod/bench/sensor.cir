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
