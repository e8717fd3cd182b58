* chop_mod front end for the on-resistance: the phases held (P1 on, P2 off at the operating
* point; the bench swaps them), references VH, VL = VR +- Vm as bench/sensor.cir, a test
* current into each drive electrode (0 at the operating point).
Vh vh 0 {vcm+1}
Vl vl 0 {vcm-1}
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
X1 vh vl p1 p1b p2 p2b vdd vss vm vmn chop_mod
Itm 0 vm 0
Itmn 0 vmn 0
