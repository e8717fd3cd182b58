v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rst_diode CACE bench: leakage of the off switches at the CACE temperature, as the 27 C part of the plain leak deck (bench/forced.cir, bench/leak.ctl)} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vr value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=vr}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -450 0 0 {name=Vrb value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -100 -480 0 0 {name=l9 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -100 -420 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} -500 -250 0 0 {name=Vsp value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -280 0 0 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} -500 -220 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -250 0 0 {name=Vsn value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -400 -280 0 0 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} -400 -220 0 0 {name=l14 sig_type=std_logic lab=GND}
T {forced front end (blocks/rst_diode/bench/forced.cir): VR at Vcm, RSTB at VDD (switches off), each sense node held by a source (the control moves it VR +- 50 mV) whose current is the switch's leakage} -600 -160 0 0 0.25 0.25 {}
C {rst_diode.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -110 -10 0 0 {name=l15 sig_type=std_logic lab=vr}
C {lab_pin.sym} -110 10 0 0 {name=l16 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 110 -10 0 1 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 110 10 0 1 {name=l18 sig_type=std_logic lab=sn}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* the plain decks' parameters (pavo/benches.py)
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} cload=CACE\{cload\}
* no rshunt, as in the plain decks: the figure is femtoamps,
* and 1 Tohm from every node would carry 1.4 pA at 1.4 V
"}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as the 27 C part of blocks/rst_diode/bench/leak.ctl (its temperature the CACE condition): the
* current each sense node takes through its switch, off, with the node 50 mV above and below VR
setplot const
let il = vector(4)
let vr0 = vector(2)
let k = 0
set temp = CACE\{temperature\}
op
let vr0[0] = v(vr)
foreach dv 0.05 -0.05
  let vs = vr0[0] + $dv
  alter vsp dc = $&vs
  alter vsn dc = $&vs
  op
  let il[k] = abs(i(vsp))
  let il[k+1] = abs(i(vsn))
  let k = k + 2
end
* in amperes (CACE takes SI): the largest, and each polarity's
let leak_pos = max(il[0], il[1])
let leak_neg = max(il[2], il[3])
let leak = max(leak_pos, leak_neg)
print leak leak_pos leak_neg
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data leak leak_pos leak_neg
.endc
"}
