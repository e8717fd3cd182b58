* chop_mod front end for the clock pins' admittance (bench/cgac.ctl): the loads of
* bench/sensor.cir (the sensor model, each electrode's {cload}, the DDA's 80 fF and the 1 Gohm
* stand-in on each sense node), the references VH, VL = VR +- Vm, and each phase pin from a
* DC source with an ac term that the bench sets (every phase off at the operating point).
Vh vh 0 {vcm+1}
Vl vl 0 {vcm-1}
Vp1 p1 0 dc 0 ac 0
Vp1b p1b 0 dc {vdd} ac 0
Vp2 p2 0 dc 0 ac 0
Vp2b p2b 0 dc {vdd} ac 0
X1 vh vl p1 p1b p2 p2b vdd vss vm vmn chop_mod
CLm vm 0 {cload}
CLmn vmn 0 {cload}
Xs vm vmn sp sn mems_sensor
Cinp sp 0 80f
Cinn sn 0 80f
Rbp sp vcm 1e9
Rbn sn vcm 1e9
