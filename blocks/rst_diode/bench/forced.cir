* rst_diode front end for the leakage: the switches off (RSTB at VDD), each sense node held
* by a source at VR (the bench moves them by +-50 mV: the node's excursion from VR between
* resets, the signal and the release kick with margin) and the current it takes read
Vr vr 0 {vcm}
Vrb rstb 0 {vdd}
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}
X1 vr rstb sp sn rst_diode
