* expect: vn_ktc_uv vn_shot_nv vn_shot_hot_nv vn_ktc_hand_uv
.control
set num_threads=1
* The noise the reset leaves on a sense node (no rshunt: block.yaml).
* 1. Switch off (RSTB at VDD), the node floating at VR: the switch's own noise current (its
* leakage's shot noise: 4 k T g at zero bias) on the node's capacitance, at 1 MHz, at 27 C
* and at 85 C. pavo turns these into the figure the front end's noise bench uses
* (figures.py): an equivalent shunt resistance at the sense node.
op
let vddv = v(vdd)
noise v(sp) vm lin 2 1meg 1.001meg 1
set temp = 85
noise v(sp) vm lin 2 1meg 1.001meg 1
set temp = 27
let vn_shot_nv = noise1.onoise_spectrum[0]*1e9
let vn_shot_hot_nv = noise3.onoise_spectrum[0]*1e9
echo PAVO vn_shot_nv = $&vn_shot_nv
echo PAVO vn_shot_hot_nv = $&vn_shot_hot_nv
* 2. Switch on (RSTB low): the node's noise integrated over all frequencies is what the
* release samples and holds, kT/C; held against sqrt(kT/C) of the node's 140 fF by hand.
alter vrb dc=0
noise v(sp) vm dec 20 1 100g
let vn_ktc_uv = noise6.onoise_total*1e6
let vn_ktc_hand_uv = sqrt(1.380649e-23*300.15/140e-15)*1e6
echo PAVO vn_ktc_uv = $&vn_ktc_uv
echo PAVO vn_ktc_hand_uv = $&vn_ktc_hand_uv
.endc
