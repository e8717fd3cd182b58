* rst_diode front end for the reset in time: the sense nodes as bench/node.cir, starting 50 mV
* off VR (SP above, SN below: .ic), as the signal and a kick leave them between resets, and
* floating for 16 chopper periods; then RSTB as clkgen gives it, low from 17 us for 250 ns
* (one input clock; clkgen's reset is 150-350 ns wide), 1 ns edges.
Vr vr 0 {vcm}
Vrb rstb 0 pulse({vdd} 0 17u 1n 1n 249n 100u)
Vm vm vcm 0
Emn vmn vcm vm vcm -1
Xs vm vmn sp sn mems_sensor
Cinp sp 0 {cload}
Cinn sn 0 {cload}
* each node reaches its switch through a 0 V source: the current the switch takes from it,
* integrated over the release, is the kick's charge a second way (the node's move x 140 fF)
Visp sp spx 0
Visn sn snx 0
X1 vr rstb spx snx rst_diode
.ic v(sp)={vcm+0.05} v(sn)={vcm-0.05}
