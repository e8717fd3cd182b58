v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_loop CACE bench: operating point, Idd and CMFB error (the shared op deck)} -560 -760 0 0 0.4 0.4 {}
C {vsource.sym} -500 -650 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -680 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -620 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -650 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -680 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -620 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -650 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -680 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -620 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -650 0 0 {name=Vddr value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -680 0 0 {name=l7 sig_type=std_logic lab=vddr}
C {lab_pin.sym} -200 -620 0 0 {name=l8 sig_type=std_logic lab=GND}
C {sg13g2_pr/rppd.sym} -100 -650 0 0 {name=RB1
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -100 -680 0 0 {name=l9 sig_type=std_logic lab=vddr}
C {lab_pin.sym} -100 -620 0 0 {name=l10 sig_type=std_logic lab=rb1}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=RB2
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -680 0 0 {name=l11 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 0 -620 0 0 {name=l12 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rppd.sym} 100 -650 0 0 {name=RB3
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 -680 0 0 {name=l13 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 100 -620 0 0 {name=l14 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rppd.sym} 200 -650 0 0 {name=RB4
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -680 0 0 {name=l15 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 200 -620 0 0 {name=l16 sig_type=std_logic lab=rb4}
C {sg13g2_pr/rppd.sym} 300 -650 0 0 {name=RB5
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -680 0 0 {name=l17 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 300 -620 0 0 {name=l18 sig_type=std_logic lab=rb5}
C {sg13g2_pr/rppd.sym} 400 -650 0 0 {name=RB6
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -680 0 0 {name=l19 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 400 -620 0 0 {name=l20 sig_type=std_logic lab=rb6}
C {sg13g2_pr/rppd.sym} 500 -650 0 0 {name=RB7
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 -680 0 0 {name=l21 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 500 -620 0 0 {name=l22 sig_type=std_logic lab=rb7}
C {sg13g2_pr/rppd.sym} 600 -650 0 0 {name=RB8
w=0.5e-6
l=48e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -680 0 0 {name=l23 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 600 -620 0 0 {name=l24 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -650 0 0 {name=MNB
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -680 0 1 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 -650 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 -620 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -650 0 1 {name=l28 sig_type=std_logic lab=vss}
C {vsource.sym} -500 -450 0 0 {name=Vcmo value="\{vdd-1.0\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l29 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -500 -420 0 0 {name=l30 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vid value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l31 sig_type=std_logic lab=vid}
C {lab_pin.sym} -400 -420 0 0 {name=l32 sig_type=std_logic lab=GND}
C {vcvs.sym} -260 -450 0 0 {name=Ep value="0.5"}
C {lab_pin.sym} -260 -480 0 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} -260 -420 0 0 {name=l34 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -300 -470 0 0 {name=l35 sig_type=std_logic lab=vid}
C {lab_pin.sym} -300 -430 0 0 {name=l36 sig_type=std_logic lab=GND}
C {vcvs.sym} -140 -450 0 0 {name=En value="-0.5"}
C {lab_pin.sym} -140 -480 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 -420 0 0 {name=l38 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -180 -470 0 0 {name=l39 sig_type=std_logic lab=vid}
C {lab_pin.sym} -180 -430 0 0 {name=l40 sig_type=std_logic lab=GND}
C {offset_loop.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -30 0 0 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -10 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} -150 10 0 0 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} -150 30 0 0 {name=l44 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 150 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -10 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 10 0 1 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 30 0 1 {name=l48 sig_type=std_logic lab=outn}
C {capa.sym} 300 60 0 0 {name=CLp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 90 0 0 {name=l50 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=CLn value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 90 0 0 {name=l52 sig_type=std_logic lab=GND}
C {isource.sym} 500 60 0 0 {name=Icp value="dc 0 ac 0"}
C {lab_pin.sym} 500 30 0 0 {name=l53 sig_type=std_logic lab=GND}
C {lab_pin.sym} 500 90 0 0 {name=l54 sig_type=std_logic lab=outp}
C {isource.sym} 600 60 0 0 {name=Icn value="dc 0 ac 0"}
C {lab_pin.sym} 600 30 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 90 0 0 {name=l56 sig_type=std_logic lab=GND}
C {isource.sym} 700 60 0 0 {name=Icmp value="dc 0 ac 0"}
C {lab_pin.sym} 700 30 0 0 {name=l57 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 90 0 0 {name=l58 sig_type=std_logic lab=outp}
C {isource.sym} 800 60 0 0 {name=Icmn value="dc 0 ac 0"}
C {lab_pin.sym} 800 30 0 0 {name=l59 sig_type=std_logic lab=GND}
C {lab_pin.sym} 800 90 0 0 {name=l60 sig_type=std_logic lab=outn}
T {direct front end (blocks/offset_loop/bench/direct.cir): inp/inn = vcmo +- vid/2, vcmo = vdd - 1.0 V; outputs free into CL; Icp/Icn (differential) and Icmp/Icmn (common mode), dc 0 ac 0, off unless a bench turns them on; NB from a replica of dda_in's reference (8 rppd 0.5u x 48u from Vddr into an nmos diode 8u/2u)} -600 -360 0 0 0.25 0.25 {}
C {code_shown.sym} 1000 -700 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* the corner's supply as a parameter, as the plain decks' .param vdd (vcmo = vdd - 1.0)
.param vdd=CACE\{vdd\}
"}
C {code_shown.sym} 1000 -300 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as the shared op deck (pavo/benches.py): Idd is the DUT's own (the NB replica has its own Vddr)
op
let idd = -i(Vdd)
let vout_cm = (v(outp)+v(outn))/2
let vout_diff = v(outp)-v(outn)
let vcm_ref = v(vcmo)
* the CMFB's error: output common mode against the VCM reference it is told to hold
let cm_err = abs(vout_cm - vcm_ref)
let vnb = v(nb)
print idd cm_err vout_cm vout_diff vcm_ref vnb
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data idd cm_err vout_cm vout_diff vnb
.endc
"}
