* PAVO chop_mod bench=ron corner=sf_3v6_typ (written by pavo.benches; regenerate, do not edit)
* expect: ron_vh_kohm ron_vl_kohm ron_kohm idd_static_na
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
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
.control
set num_threads=1
* On-resistance of each conducting gate: 1 uA into the electrode, the voltage it rises by.
* Phase 1: VM to VH, VMN to VL; phase 2 (the clocks swapped): VM to VL, VMN to VH.
* (the values live in the const plot, which every analysis's plot sees)
setplot const
let v0 = vector(2)
let r = vector(4)
let idd = vector(2)
op
let v0[0] = v(vm)
let v0[1] = v(vmn)
let idd[0] = -i(vdd)*1e9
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
* the gates to VH: VM in phase 1, VMN in phase 2; to VL the other two
let ron_vh_kohm = max(r[0], r[3])/1e3
let ron_vl_kohm = max(r[1], r[2])/1e3
let ron_kohm = max(ron_vh_kohm, ron_vl_kohm)
let idd_static_na = idd[0]
echo PAVO ron_vh_kohm = $&ron_vh_kohm
echo PAVO ron_vl_kohm = $&ron_vl_kohm
echo PAVO ron_kohm = $&ron_kohm
echo PAVO idd_static_na = $&idd_static_na
.endc
.end
