v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_mod CACE bench: on-resistance of the conducting gates, as the plain ron deck (bench/held.cir, bench/ron.ctl)} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vh value="\{vcm+1\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=vh}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -450 0 0 {name=Vl value="\{vcm-1\}" m=1 savecurrent=false}
C {lab_pin.sym} -100 -480 0 0 {name=l9 sig_type=std_logic lab=vl}
C {lab_pin.sym} -100 -420 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} -500 -250 0 0 {name=Vp1 value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -280 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} -500 -220 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -250 0 0 {name=Vp1b value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -280 0 0 {name=l13 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -400 -220 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -250 0 0 {name=Vp2 value="0" m=1 savecurrent=false}
C {lab_pin.sym} -300 -280 0 0 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} -300 -220 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -250 0 0 {name=Vp2b value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -280 0 0 {name=l17 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -200 -220 0 0 {name=l18 sig_type=std_logic lab=GND}
T {held front end (blocks/chop_mod/bench/held.cir): VH, VL = VR +- Vm (VR = Vcm, Vm = 1 V as the plain deck); phase 1 on, phase 2 off at the operating point (the control swaps them); Itm/Itmn, 0 at the operating point, the 1 uA test current into each drive electrode} -600 -160 0 0 0.25 0.25 {}
C {chop_mod.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -110 -50 0 0 {name=l19 sig_type=std_logic lab=vh}
C {lab_pin.sym} -110 -30 0 0 {name=l20 sig_type=std_logic lab=vl}
C {lab_pin.sym} -110 -10 0 0 {name=l21 sig_type=std_logic lab=p1}
C {lab_pin.sym} -110 10 0 0 {name=l22 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -110 30 0 0 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} -110 50 0 0 {name=l24 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 110 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -10 0 1 {name=l27 sig_type=std_logic lab=vm}
C {lab_pin.sym} 110 10 0 1 {name=l28 sig_type=std_logic lab=vmn}
C {isource.sym} 300 60 0 0 {name=Itm value="0"}
C {lab_pin.sym} 300 30 0 0 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 300 90 0 0 {name=l30 sig_type=std_logic lab=vm}
C {isource.sym} 400 60 0 0 {name=Itmn value="0"}
C {lab_pin.sym} 400 30 0 0 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 400 90 0 0 {name=l32 sig_type=std_logic lab=vmn}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* the plain decks' parameters (pavo/benches.py): VH, VL = vcm +- 1 V
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} cload=CACE\{cload\}
"}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as blocks/chop_mod/bench/ron.ctl: 1 uA into each electrode, the voltage it rises by.
* Phase 1: VM to VH, VMN to VL; phase 2 (the clocks swapped): VM to VL, VMN to VH.
setplot const
let v0 = vector(2)
let r = vector(4)
let idd = vector(2)
op
let v0[0] = v(vm)
let v0[1] = v(vmn)
let idd[0] = -i(Vdd)
alter itm dc=1u
alter itmn dc=1u
op
let r[0] = (v(vm)-v0[0])/1u
let r[1] = (v(vmn)-v0[1])/1u
let vdd_now = v(vdd)
alter itm dc=0
alter itmn dc=0
alter vp1 dc=0
alter vp1b dc=$&vdd_now
alter vp2 dc=$&vdd_now
alter vp2b dc=0
op
let v0[0] = v(vm)
let v0[1] = v(vmn)
alter itm dc=1u
alter itmn dc=1u
op
let r[2] = (v(vm)-v0[0])/1u
let r[3] = (v(vmn)-v0[1])/1u
* in ohms (CACE takes SI): the gates to VH (VM in phase 1, VMN in phase 2), to VL the other two
let ron_vh = max(r[0], r[3])
let ron_vl = max(r[1], r[2])
let ron = max(ron_vh, ron_vl)
let idd_static = idd[0]
print ron ron_vh ron_vl idd_static
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data ron ron_vh ron_vl idd_static
.endc
"}
