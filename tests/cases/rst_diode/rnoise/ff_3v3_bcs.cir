* PAVO rst_diode bench=rnoise corner=ff_3v3_bcs (written by pavo.benches; regenerate, do not edit)
* expect: vn_ktc_uv vn_shot_nv vn_shot_hot_nv vn_ktc_hand_uv
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.3 vcm=1.4 cload=8e-14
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
.end
