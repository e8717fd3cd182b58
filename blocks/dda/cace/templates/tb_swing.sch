v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dda CACE bench: output swing at 1 % gain compression (DC sweep, smaller polarity)} -560 -760 0 0 0.4 0.4 {}
C {vsource.sym} -500 -650 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -680 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -620 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -650 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -680 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -620 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -650 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -680 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -620 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -650 0 0 {name=Vid value="0" m=1 savecurrent=false}
C {lab_pin.sym} -200 -680 0 0 {name=l7 sig_type=std_logic lab=vid}
C {lab_pin.sym} -200 -620 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -650 0 0 {name=Vx1 value="0" m=1 savecurrent=false}
C {lab_pin.sym} -100 -680 0 0 {name=l9 sig_type=std_logic lab=vx1}
C {lab_pin.sym} -100 -620 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} 0 -650 0 0 {name=Vx2 value="0" m=1 savecurrent=false}
C {lab_pin.sym} 0 -680 0 0 {name=l11 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 0 -620 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vcvs.sym} -560 -450 0 0 {name=Ep value="0.5"}
C {lab_pin.sym} -560 -480 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -560 -420 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -600 -470 0 0 {name=l15 sig_type=std_logic lab=vid}
C {lab_pin.sym} -600 -430 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vcvs.sym} -440 -450 0 0 {name=En value="-0.5"}
C {lab_pin.sym} -440 -480 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} -440 -420 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -470 0 0 {name=l19 sig_type=std_logic lab=vid}
C {lab_pin.sym} -480 -430 0 0 {name=l20 sig_type=std_logic lab=GND}
C {vcvs.sym} -320 -450 0 0 {name=Ea1p value="0.5"}
C {lab_pin.sym} -320 -480 0 0 {name=l21 sig_type=std_logic lab=a1p}
C {lab_pin.sym} -320 -420 0 0 {name=l22 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -360 -470 0 0 {name=l23 sig_type=std_logic lab=vx1}
C {lab_pin.sym} -360 -430 0 0 {name=l24 sig_type=std_logic lab=GND}
C {vcvs.sym} -200 -450 0 0 {name=Ea1n value="-0.5"}
C {lab_pin.sym} -200 -480 0 0 {name=l25 sig_type=std_logic lab=a1n}
C {lab_pin.sym} -200 -420 0 0 {name=l26 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -240 -470 0 0 {name=l27 sig_type=std_logic lab=vx1}
C {lab_pin.sym} -240 -430 0 0 {name=l28 sig_type=std_logic lab=GND}
C {vcvs.sym} -80 -450 0 0 {name=Ea2p value="0.5"}
C {lab_pin.sym} -80 -480 0 0 {name=l29 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -80 -420 0 0 {name=l30 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -120 -470 0 0 {name=l31 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -120 -430 0 0 {name=l32 sig_type=std_logic lab=GND}
C {vcvs.sym} 40 -450 0 0 {name=Ea2n value="-0.5"}
C {lab_pin.sym} 40 -480 0 0 {name=l33 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 40 -420 0 0 {name=l34 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 0 -470 0 0 {name=l35 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 0 -430 0 0 {name=l36 sig_type=std_logic lab=GND}
C {isource.sym} 160 -450 0 0 {name=Icmp value="dc 0 ac 0"}
C {lab_pin.sym} 160 -480 0 0 {name=l37 sig_type=std_logic lab=GND}
C {lab_pin.sym} 160 -420 0 0 {name=l38 sig_type=std_logic lab=outp}
C {isource.sym} 260 -450 0 0 {name=Icmn value="dc 0 ac 0"}
C {lab_pin.sym} 260 -480 0 0 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 260 -420 0 0 {name=l40 sig_type=std_logic lab=outn}
T {direct front end (blocks/dda/bench/direct.cir): inp/inn = vcm +- vid/2; the aux ports at the DUT's own VCM output (net vcmo) +- vx1/2, vx2/2; Icmp/Icmn (dc 0 ac 0) as the plain decks, off} -600 -360 0 0 0.25 0.25 {}
C {dda.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -50 0 0 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -30 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} -150 -10 0 0 {name=l43 sig_type=std_logic lab=a1p}
C {lab_pin.sym} -150 10 0 0 {name=l44 sig_type=std_logic lab=a1n}
C {lab_pin.sym} -150 30 0 0 {name=l45 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -150 50 0 0 {name=l46 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 150 -50 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -30 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -10 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 10 0 1 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 30 0 1 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 150 50 0 1 {name=l52 sig_type=std_logic lab=vcmo}
C {capa.sym} 300 60 0 0 {name=CLp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 90 0 0 {name=l54 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=CLn value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 90 0 0 {name=l56 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -700 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
C {code_shown.sym} 600 -450 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as blocks/dda/bench/swing.ctl: the 1 % compression point is where Vout/(A0 Vin) falls to
* 0.99, A0 the slope at the origin
dc Vid -60m 60m 0.5m
let vod = v(outp)-v(outn)
let sl = deriv(vod)
meas dc gain_dc find sl at=0
let ratio = vod/(v(vid)*gain_dc + 1e-15)
meas dc vin_pos when ratio=0.99 cross=last
meas dc vin_neg when ratio=0.99 cross=1
meas dc swing_pos find vod at=vin_pos
meas dc swing_neg find vod at=vin_neg
let swing = min(swing_pos, -swing_neg)
* write from a one-point plot
op
let swing = dc1.swing
let swing_pos = dc1.swing_pos
let swing_neg = dc1.swing_neg
let gain_dc = dc1.gain_dc
print swing swing_pos swing_neg gain_dc
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data swing swing_pos swing_neg gain_dc
.endc
"}
