v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_a CACE bench: closed-loop gain, high-pass and upper corners, AUX2 gain k2 (the plain ac deck)} -560 -760 0 0 0.4 0.4 {}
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
C {vsource.sym} -100 -650 0 0 {name=Vx2 value="0" m=1 savecurrent=false}
C {lab_pin.sym} -100 -680 0 0 {name=l9 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -100 -620 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vcvs.sym} -560 -450 0 0 {name=Ep value="0.5"}
C {lab_pin.sym} -560 -480 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -560 -420 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -600 -470 0 0 {name=l13 sig_type=std_logic lab=vid}
C {lab_pin.sym} -600 -430 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vcvs.sym} -440 -450 0 0 {name=En value="-0.5"}
C {lab_pin.sym} -440 -480 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} -440 -420 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -470 0 0 {name=l17 sig_type=std_logic lab=vid}
C {lab_pin.sym} -480 -430 0 0 {name=l18 sig_type=std_logic lab=GND}
C {vcvs.sym} -320 -450 0 0 {name=Ea2p value="0.5"}
C {lab_pin.sym} -320 -480 0 0 {name=l19 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -320 -420 0 0 {name=l20 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -360 -470 0 0 {name=l21 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -360 -430 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vcvs.sym} -200 -450 0 0 {name=Ea2n value="-0.5"}
C {lab_pin.sym} -200 -480 0 0 {name=l23 sig_type=std_logic lab=a2n}
C {lab_pin.sym} -200 -420 0 0 {name=l24 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -240 -470 0 0 {name=l25 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -240 -430 0 0 {name=l26 sig_type=std_logic lab=GND}
C {isource.sym} -80 -450 0 0 {name=Icmp value="dc 0 ac 0"}
C {lab_pin.sym} -80 -480 0 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -420 0 0 {name=l28 sig_type=std_logic lab=outp}
C {isource.sym} 20 -450 0 0 {name=Icmn value="dc 0 ac 0"}
C {lab_pin.sym} 20 -480 0 0 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -420 0 0 {name=l30 sig_type=std_logic lab=outn}
T {direct front end (blocks/amp_a/bench/direct.cir): inp/inn = vcm +- vid/2; the AUX2 port at the DUT's own VCM output (net vcmo) +- vx2/2; AUX1 is internal (the servo XOL closed around XDDA); Icmp/Icmn (dc 0 ac 0) as the plain decks, off} -600 -360 0 0 0.25 0.25 {}
C {amp_a.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -50 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -30 0 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} -150 -10 0 0 {name=l33 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -150 10 0 0 {name=l34 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 150 -50 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -10 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 10 0 1 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 30 0 1 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 150 50 0 1 {name=l40 sig_type=std_logic lab=vcmo}
C {capa.sym} 300 100 0 0 {name=CLp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 130 0 0 {name=l42 sig_type=std_logic lab=GND}
C {capa.sym} 400 100 0 0 {name=CLn value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 130 0 0 {name=l44 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -700 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* every node gets 1 Tohm to ground, as in the plain ngspice decks (block.yaml rshunt: the servo's
* mismatched samples find no operating point at ss/3.0 V without it)
.option rshunt=1e12
* initial guesses as the plain front end (blocks/amp_a/bench/direct.cir): outputs and AUX1 nets at VDD - 1 V
.nodeset v(outp)='CACE\{vdd\}-1.0' v(outn)='CACE\{vdd\}-1.0' v(x1.a1p)='CACE\{vdd\}-1.0' v(x1.a1n)='CACE\{vdd\}-1.0'
"}
C {code_shown.sym} 600 -450 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as blocks/amp_a/bench/ac.ctl: the closed-loop band-pass INP/INN to OUTP/OUTN; gain at fgain,
* both -3 dB corners from the response's own maximum
alter @vid[acmag] = 1
ac dec 40 10 1g
let vo = v(outp)-v(outn)
let adb = db(vo/(v(inp)-v(inn)))
meas ac gain_1m find adb at=CACE\{fgain\}
meas ac gain_max max adb
let g3 = gain_max - 3
meas ac hp when adb=g3 rise=1
meas ac bw when adb=g3 fall=last
* the AUX2 port against the input port at fgain, as the dda's k2
alter @vid[acmag] = 0
alter @vx2[acmag] = 1
ac lin 1 CACE\{fgain\} CACE\{fgain\}
let k2 = db((v(outp)-v(outn))/(v(a2p)-v(a2n))) - ac1.gain_1m
* write from a one-point plot (in an ac plot wrdata repeats scalars per frequency)
op
let gain_1m = ac1.gain_1m
let gain_max = ac1.gain_max
let hp = ac1.hp
let bw = ac1.bw
let k2 = ac2.k2
print gain_1m gain_max hp bw k2
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data gain_1m hp bw k2 gain_max
.endc
"}
