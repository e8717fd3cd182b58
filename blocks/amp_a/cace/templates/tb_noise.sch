v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_a CACE bench: sensor-referred noise density (onoise / |dVout/dVm| x 4 dC/(2 C0 + Cp)), servo closed} -560 -760 0 0 0.4 0.4 {}
C {vsource.sym} -500 -650 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -680 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -620 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -650 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -680 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -620 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -650 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -680 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -620 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -650 0 0 {name=Vm value="0 ac 1" m=1 savecurrent=false}
C {lab_pin.sym} -200 -680 0 0 {name=l7 sig_type=std_logic lab=vm}
C {lab_pin.sym} -200 -620 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vcvs.sym} -60 -650 0 0 {name=Emn value="-1"}
C {lab_pin.sym} -60 -680 0 0 {name=l9 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -60 -620 0 0 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 -670 0 0 {name=l11 sig_type=std_logic lab=vm}
C {lab_pin.sym} -100 -630 0 0 {name=l12 sig_type=std_logic lab=GND}
C {capa.sym} -600 -450 0 0 {name=Ca value="\{c0+dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -600 -480 0 0 {name=l13 sig_type=std_logic lab=vm}
C {lab_pin.sym} -600 -420 0 0 {name=l14 sig_type=std_logic lab=inp}
C {capa.sym} -510 -450 0 0 {name=Cb value="\{c0-dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -510 -480 0 0 {name=l15 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -510 -420 0 0 {name=l16 sig_type=std_logic lab=inp}
C {capa.sym} -420 -450 0 0 {name=Cc value="\{c0-dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -420 -480 0 0 {name=l17 sig_type=std_logic lab=vm}
C {lab_pin.sym} -420 -420 0 0 {name=l18 sig_type=std_logic lab=inn}
C {capa.sym} -330 -450 0 0 {name=Cd value="\{c0+dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -330 -480 0 0 {name=l19 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -330 -420 0 0 {name=l20 sig_type=std_logic lab=inn}
C {capa.sym} -240 -450 0 0 {name=Cps value="\{cp\}" m=1 savecurrent=false}
C {lab_pin.sym} -240 -480 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 -420 0 0 {name=l22 sig_type=std_logic lab=GND}
C {capa.sym} -150 -450 0 0 {name=Cpn value="\{cp\}" m=1 savecurrent=false}
C {lab_pin.sym} -150 -480 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} -150 -420 0 0 {name=l24 sig_type=std_logic lab=GND}
C {res.sym} -60 -450 0 0 {name=Rbp value="1e9" m=1 savecurrent=false}
C {lab_pin.sym} -60 -480 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 -420 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {res.sym} 40 -450 0 0 {name=Rbn value="1e9" m=1 savecurrent=false}
C {lab_pin.sym} 40 -480 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 40 -420 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {vcvs.sym} 160 -450 0 0 {name=Ea2p value="0"}
C {lab_pin.sym} 160 -480 0 0 {name=l29 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 160 -420 0 0 {name=l30 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 120 -470 0 0 {name=l31 sig_type=std_logic lab=GND}
C {lab_pin.sym} 120 -430 0 0 {name=l32 sig_type=std_logic lab=GND}
C {vcvs.sym} 280 -450 0 0 {name=Ea2n value="0"}
C {lab_pin.sym} 280 -480 0 0 {name=l33 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 280 -420 0 0 {name=l34 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 240 -470 0 0 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 240 -430 0 0 {name=l36 sig_type=std_logic lab=GND}
T {sensor front end (blocks/amp_a/bench/sensor.cir): INP = C0+dC from +Vm, C0-dC from -Vm; INN mirrored; Cp to ground; noisy 1 Gohm bias to Vcm; the AUX2 port at the DUT's own VCM output (vcmo), undriven; the servo closed inside. Vm is 0 ac 1, not dc 0 ac 1: ngspice would replace the token dc by the .param dc (the sensor dC)} -600 -360 0 0 0.25 0.25 {}
C {amp_a.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -50 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -30 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} -150 -10 0 0 {name=l39 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -150 10 0 0 {name=l40 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 150 -50 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -30 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -10 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 10 0 1 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 30 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 150 50 0 1 {name=l46 sig_type=std_logic lab=vcmo}
C {capa.sym} 300 100 0 0 {name=CLp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 130 0 0 {name=l48 sig_type=std_logic lab=GND}
C {capa.sym} 400 100 0 0 {name=CLn value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 130 0 0 {name=l50 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -700 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* every node gets 1 Tohm to ground, as in the plain ngspice decks (block.yaml rshunt: the servo's
* mismatched samples find no operating point at ss/3.0 V without it)
.option rshunt=1e12
.param c0=CACE\{c0\} dc=CACE\{dc\} cp=CACE\{cp\}
"}
C {code_shown.sym} 600 -450 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as the plain noise deck (pavo/benches.py): |dVout/dVm| at fnoise (Vm is AC 1), then .noise
ac lin 1 CACE\{fnoise\} CACE\{fnoise\}
let hvm = mag((v(outp)-v(outn))/v(vm))
let hnode = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
noise v(outp,outn) Vm lin 1 CACE\{fnoise\} CACE\{fnoise\}
setplot noise1
let onoise = onoise_spectrum
let hvm = ac1.hvm
* the noise reference: onoise / |dVout/dv_oc|, v_oc = k_oc Vm, k_oc = 4 dC/(2 C0 + Cp)
let vn_in = onoise/hvm*4*CACE\{dc\}/(2*CACE\{c0\}+CACE\{cp\})
* the sense-node figure (information: Miller feedback lowers it)
let vn_node = onoise/ac1.hnode
* capacitance resolution vn_in (2 C0 + Cp)/(4 Vm), written in zF/rtHz (CACE has no zepto prefix)
let cn_in = vn_in*(2*CACE\{c0\}+CACE\{cp\})/(4*CACE\{vm\})*1e21
print hvm onoise vn_in vn_node cn_in
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data vn_in vn_node cn_in onoise hvm
.endc
"}
