v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dda CACE bench: gain, -3 dB bandwidth, aux-port gains k1, k2 and AUX1's reach (the plain ac deck)} -560 -760 0 0 0.4 0.4 {}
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
* as blocks/dda/bench/ac.ctl: main port first (vid drives INP/INN differentially)
alter @vid[acmag] = 1
ac dec 40 1k 1g
let vo = v(outp)-v(outn)
let adb = db(vo/(v(inp)-v(inn)))
meas ac gain_1m find adb at=CACE\{fgain\}
meas ac gain_lf find adb at=10e3
let g3 = gain_lf - 3
meas ac bw when adb=g3 fall=1
* aux ports, each against the main port at fgain: out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]
alter @vid[acmag] = 0
alter @vx1[acmag] = 1
ac lin 1 CACE\{fgain\} CACE\{fgain\}
let k1 = db((v(outp)-v(outn))/(v(a1p)-v(a1n))) - ac1.gain_1m
alter @vx1[acmag] = 0
alter @vx2[acmag] = 1
ac lin 1 CACE\{fgain\} CACE\{fgain\}
let k2 = db((v(outp)-v(outn))/(v(a2p)-v(a2n))) - ac1.gain_1m
* AUX1's reach (as ac.ctl): the output shift with AUX1 driven to +-1 V differential, a DC sweep
* of vx1; the smaller polarity
alter @vx2[acmag] = 0
dc Vx1 -1 1 0.05
let vod = v(outp)-v(outn)
let aux1_pos = vod[length(vod)-1]
let aux1_neg = vod[0]
let aux1_range = min(aux1_pos, -aux1_neg)
* ngspice numbers the plots with one counter (this one is dc3): keep its name
set dcplot = $curplot
* write from a one-point plot (in an ac plot wrdata repeats scalars per frequency)
op
let gain_1m = ac1.gain_1m
let gain_lf = ac1.gain_lf
let bw = ac1.bw
let k1 = ac2.k1
let k2 = ac3.k2
let aux1_range = \{$dcplot\}.aux1_range
let aux1_pos = \{$dcplot\}.aux1_pos
let aux1_neg = \{$dcplot\}.aux1_neg
print gain_1m gain_lf bw k1 k2 aux1_range aux1_pos aux1_neg
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data gain_1m bw k1 k2 gain_lf aux1_range aux1_pos aux1_neg
.endc
"}
