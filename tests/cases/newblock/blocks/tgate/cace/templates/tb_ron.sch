v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate CACE bench: on-resistance over the input level, the gate held on, as the plain ron deck (bench/static.cir + ron.ctl)} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Ven value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -450 0 0 {name=Venb value="0" m=1 savecurrent=false}
C {lab_pin.sym} -100 -480 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} -100 -420 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} 0 -450 0 0 {name=Va value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} 0 -480 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 -420 0 0 {name=l12 sig_type=std_logic lab=GND}
T {EN at vdd, ENB at 0 (gate on), A swept by Va; B into CL, Iload drawn from B} -600 -330 0 0 0.25 0.25 {}
C {tgate.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 110 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -10 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 -30 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 110 10 0 1 {name=l16 sig_type=std_logic lab=b}
C {lab_pin.sym} -110 10 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} -110 30 0 0 {name=l18 sig_type=std_logic lab=enb}
C {capa.sym} 300 60 0 0 {name=CL value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 300 90 0 0 {name=l20 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* every node gets 1 Tohm to ground, as in the plain ngspice decks (pavo/benches.py)
.option rshunt=1e12
"}
C {isource.sym} 400 60 0 0 {name=Ib value="0"}
C {lab_pin.sym} 400 30 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 90 0 0 {name=l22 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as bench/ron.ctl: iload drawn from B, A swept from 0.2 V to VDD - 0.2 V in 10 mV steps;
* the worst (largest) (V(A) - V(B))/iload over the sweep, and the value at vcm
let vstop = CACE\{vdd\} - 0.2
alter Ib dc = CACE\{iload\}
dc Va 0.2 $&vstop 0.01
let ronv = (v(a) - v(b))/CACE\{iload\}
let ron = vecmax(ronv)
meas dc ron_mid find ronv at=CACE\{vcm\}
* write from a one-point plot
op
let ron = dc1.ron
let ron_mid = dc1.ron_mid
print ron ron_mid
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data ron ron_mid
.endc
"}
