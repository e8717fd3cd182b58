v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dda_in CACE bench: operating point (supply current), ideal drive at Vcm as the plain op deck} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vid value="0" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=vid}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vcvs.sym} -60 -250 0 0 {name=Ep value="0.5"}
C {lab_pin.sym} -60 -280 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 -220 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -100 -270 0 0 {name=l11 sig_type=std_logic lab=vid}
C {lab_pin.sym} -100 -230 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vcvs.sym} 60 -250 0 0 {name=En value="-0.5"}
C {lab_pin.sym} 60 -280 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 60 -220 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -270 0 0 {name=l15 sig_type=std_logic lab=vid}
C {lab_pin.sym} 20 -230 0 0 {name=l16 sig_type=std_logic lab=GND}
T {inputs both at vcm (vid = 0): the direct front end of the plain op deck} -600 -330 0 0 0.25 0.25 {}
C {dda_in.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 150 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -10 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 -30 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -10 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 10 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 30 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 50 0 1 {name=lnb sig_type=std_logic lab=nb}
C {capa.sym} 300 60 0 0 {name=Clp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 90 0 0 {name=l24 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=Cln value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 90 0 0 {name=l26 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
op
let idd = -i(Vdd)
let vout_cm = (v(outp)+v(outn))/2
let vout_diff = v(outp)-v(outn)
print idd vout_cm vout_diff v(inp) v(inn)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data idd vout_cm vout_diff
.endc
"}
