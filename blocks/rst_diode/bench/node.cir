* rst_diode front end: the sense nodes as the sensor model and the DDA's input make them
* (ports VM VMN SP SN; the drives at rest at VR, Vm's source only for the noise analysis),
* 2 C0 + Cp + {cload} = 140 fF each, nothing else on them: between resets only the switch
* holds the node (no 1 Gohm stand-in, no rshunt: block.yaml rshunt false). RSTB at VDD (off);
* the bench turns it on.
Vr vr 0 {vcm}
Vrb rstb 0 {vdd}
Vm vm vcm dc 0 ac 1
Emn vmn vcm vm vcm -1
Xs vm vmn sp sn mems_sensor
Cinp sp 0 {cload}
Cinn sn 0 {cload}
X1 vr rstb sp sn rst_diode
