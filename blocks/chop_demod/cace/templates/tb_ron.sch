v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_demod CACE bench: on-resistance of the conducting gates, as the plain ron deck (bench/held.cir, bench/ron.ctl)} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vip value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -450 0 0 {name=Vin value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -100 -480 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 -420 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} -500 -250 0 0 {name=Vd1 value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -280 0 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} -500 -220 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -250 0 0 {name=Vd1b value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -280 0 0 {name=l13 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -400 -220 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -250 0 0 {name=Vd2 value="0" m=1 savecurrent=false}
C {lab_pin.sym} -300 -280 0 0 {name=l15 sig_type=std_logic lab=d2}
C {lab_pin.sym} -300 -220 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -250 0 0 {name=Vd2b value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -280 0 0 {name=l17 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -200 -220 0 0 {name=l18 sig_type=std_logic lab=GND}
T {held front end (blocks/chop_demod/bench/held.cir): D1 on, D2 off at the operating point (the control swaps them); the inputs held by Vip/Vin at Vcm (the control steps them to 1.8, 2.3, 2.8 V); Itp/Itn, 0 at the operating point, the 1 uA test current into each output} -600 -160 0 0 0.25 0.25 {}
C {chop_demod.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -110 -50 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} -110 -30 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} -110 -10 0 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} -110 10 0 0 {name=l22 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -110 30 0 0 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} -110 50 0 0 {name=l24 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 110 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -10 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 110 10 0 1 {name=l28 sig_type=std_logic lab=outn}
C {isource.sym} 300 60 0 0 {name=Itp value="0"}
C {lab_pin.sym} 300 30 0 0 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 300 90 0 0 {name=l30 sig_type=std_logic lab=outp}
C {isource.sym} 400 60 0 0 {name=Itn value="0"}
C {lab_pin.sym} 400 30 0 0 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 400 90 0 0 {name=l32 sig_type=std_logic lab=outn}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* the plain decks' parameters (pavo/benches.py)
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} cload=CACE\{cload\}
"}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as blocks/chop_demod/bench/ron.ctl: 1 uA into each output, the voltage it rises by, with the
* inputs at 1.8, 2.3 and 2.8 V, in each phase; in ohms (CACE takes SI)
setplot const
let r = vector(12)
let v0 = vector(2)
let vdv = vector(2)
let k = 0
op
let vdv[0] = v(vdd)
foreach ph 1 2
  if $ph = 2
    let vddv = vdv[0]
    alter vd1 dc=0
    alter vd1b dc=$&vddv
    alter vd2 dc=$&vddv
    alter vd2b dc=0
  end
  foreach lv 1.8 2.3 2.8
    alter vip dc=$lv
    alter vin dc=$lv
    alter itp dc=0
    alter itn dc=0
    op
    let v0[0] = v(outp)
    let v0[1] = v(outn)
    alter itp dc=1u
    alter itn dc=1u
    op
    let r[k] = (v(outp)-v0[0])/1u
    let r[k+1] = (v(outn)-v0[1])/1u
    let k = k + 2
  end
end
* per level, the worst of the four gates (phase 1 at 1.8, 2.3, 2.8; phase 2 the same)
let ron_lo = max(max(r[0], r[1]), max(r[6], r[7]))
let ron_mid = max(max(r[2], r[3]), max(r[8], r[9]))
let ron_hi = max(max(r[4], r[5]), max(r[10], r[11]))
let ron = max(ron_lo, max(ron_mid, ron_hi))
print ron ron_lo ron_mid ron_hi
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data ron ron_lo ron_mid ron_hi
.endc
"}
