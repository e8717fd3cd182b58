v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dda_in CACE bench: input-referred noise density (onoise / |H(inp,inn -> outp,outn)|)} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vm value="0 ac 1" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=vmp}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vcvs.sym} -60 -450 0 0 {name=Em value="-1"}
C {lab_pin.sym} -60 -480 0 0 {name=l9 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -60 -420 0 0 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} -100 -470 0 0 {name=l11 sig_type=std_logic lab=vmp}
C {lab_pin.sym} -100 -430 0 0 {name=l12 sig_type=std_logic lab=GND}
C {capa.sym} -600 -250 0 0 {name=C1p value="\{c0+dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -600 -280 0 0 {name=l13 sig_type=std_logic lab=vmp}
C {lab_pin.sym} -600 -220 0 0 {name=l14 sig_type=std_logic lab=inp}
C {capa.sym} -510 -250 0 0 {name=C2p value="\{c0-dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -510 -280 0 0 {name=l15 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -510 -220 0 0 {name=l16 sig_type=std_logic lab=inp}
C {capa.sym} -420 -250 0 0 {name=Cpp value="\{cp\}" m=1 savecurrent=false}
C {lab_pin.sym} -420 -280 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} -420 -220 0 0 {name=l18 sig_type=std_logic lab=GND}
C {capa.sym} -330 -250 0 0 {name=C1n value="\{c0-dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -330 -280 0 0 {name=l19 sig_type=std_logic lab=vmp}
C {lab_pin.sym} -330 -220 0 0 {name=l20 sig_type=std_logic lab=inn}
C {capa.sym} -240 -250 0 0 {name=C2n value="\{c0+dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -240 -280 0 0 {name=l21 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -240 -220 0 0 {name=l22 sig_type=std_logic lab=inn}
C {capa.sym} -150 -250 0 0 {name=Cpn value="\{cp\}" m=1 savecurrent=false}
C {lab_pin.sym} -150 -280 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} -150 -220 0 0 {name=l24 sig_type=std_logic lab=GND}
C {res.sym} -60 -250 0 0 {name=Rbp value="1e9" m=1 savecurrent=false}
C {lab_pin.sym} -60 -280 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 -220 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {res.sym} 40 -250 0 0 {name=Rbn value="1e9" m=1 savecurrent=false}
C {lab_pin.sym} 40 -280 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 40 -220 0 0 {name=l28 sig_type=std_logic lab=vcm}
T {sensor: INP = C0+dC from +Vm, C0-dC from -Vm; INN mirrored; Cp to ground; 1 Gohm noisy bias to Vcm (as the plain decks)} -600 -330 0 0 0.25 0.25 {}
C {dda_in.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 150 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -10 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 -30 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -10 0 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 10 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 30 0 1 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 50 0 1 {name=lnb sig_type=std_logic lab=nb}
C {capa.sym} 300 60 0 0 {name=Clp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 90 0 0 {name=l36 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=Cln value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 90 0 0 {name=l38 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.param c0=CACE\{c0\} dc=CACE\{dc\} cp=CACE\{cp\}
"}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
ac lin 1 CACE\{fnoise\} CACE\{fnoise\}
* |V(outp,outn)/V(vm)| (Vm is AC 1) and the gain from the sense nodes
let hvm = mag((v(outp)-v(outn))/v(vmp))
let hnode = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
noise v(outp,outn) Vm lin 1 CACE\{fnoise\} CACE\{fnoise\}
setplot noise1
let onoise = onoise_spectrum
let hvm = ac1.hvm
* the noise reference: onoise / |dVout/dv_oc|, v_oc = 4 dC Vm/(2 C0 + Cp)
let vn_in = onoise/hvm*4*CACE\{dc\}/(2*CACE\{c0\}+CACE\{cp\})
* the old sense-node figure (information: Miller feedback lowers it)
let vn_node = onoise/ac1.hnode
* capacitance resolution vn_in (2 C0 + Cp)/(4 Vm), written in zF/rtHz (CACE has no zepto prefix)
let cn_in = vn_in*(2*CACE\{c0\}+CACE\{cp\})/(4*CACE\{vm\})*1e21
print hvm onoise vn_in vn_node cn_in
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data vn_in vn_node cn_in onoise hvm
.endc
"}
