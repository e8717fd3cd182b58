v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_a: topology A's amplifier = dda + offset_loop (PAVO). The servo integrates the DDA's output and feeds it back} -600 -700 0 0 0.4 0.4 {}
T {to AUX1, crossed (OUTN -> XOL INP, OUTP -> XOL INN) for negative feedback: a high-pass around the 1 MHz chopped signal.} -600 -670 0 0 0.3 0.3 {}
C {../../dda/schematic/dda.sym} -300 -300 0 0 {name=XDDA}
C {lab_pin.sym} -450 -350 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -450 -330 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} -450 -310 0 0 {name=l3 sig_type=std_logic lab=A1P}
C {lab_pin.sym} -450 -290 0 0 {name=l4 sig_type=std_logic lab=A1N}
C {lab_pin.sym} -450 -270 0 0 {name=l5 sig_type=std_logic lab=A2P}
C {lab_pin.sym} -450 -250 0 0 {name=l6 sig_type=std_logic lab=A2N}
C {lab_pin.sym} -150 -350 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -150 -330 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 -310 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -150 -290 0 1 {name=l10 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -150 -270 0 1 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} -150 -250 0 1 {name=l12 sig_type=std_logic lab=VCM}
C {../../offset_loop/schematic/offset_loop.sym} 300 0 0 0 {name=XOL}
C {lab_pin.sym} 150 -30 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 150 -10 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 150 10 0 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 150 30 0 0 {name=l16 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 450 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 -10 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 10 0 1 {name=l19 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 450 30 0 1 {name=l20 sig_type=std_logic lab=A1N}
C {iopin.sym} 800 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 800 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 800 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} 800 -480 0 0 {name=p4 lab=INN}
C {opin.sym} 800 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} 800 -400 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 800 -360 0 0 {name=p7 lab=A2P}
C {ipin.sym} 800 -320 0 0 {name=p8 lab=A2N}
C {opin.sym} 800 -280 0 0 {name=p9 lab=NB}
C {opin.sym} 800 -240 0 0 {name=p10 lab=VCM}
