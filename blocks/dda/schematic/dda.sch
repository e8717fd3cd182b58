v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dda: two-stage 3-input DDA of topology A (PAVO). Stage 1 = dda_in (its NB biases everything);} -600 -700 0 0 0.4 0.4 {}
T {stage 2: main pair S1P/S1N + aux pairs A1 (DC-offset loop) and A2 (AC sensor-offset injection) summed into pmos} -600 -670 0 0 0.3 0.3 {}
T {cascode loads; gain = gm x RL (4 rppd, centre tap CS); CMFB holds CS at VCM, a replica of stage 1's load diode.} -600 -645 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -500 0 0 {name=MB2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l1 sig_type=std_logic lab=PC}
C {lab_pin.sym} -620 -500 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -580 -470 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -500 0 0 {name=MPC
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l5 sig_type=std_logic lab=PC}
C {lab_pin.sym} -420 -500 0 0 {name=l6 sig_type=std_logic lab=PC}
C {lab_pin.sym} -380 -530 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=MPN
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -180 -470 0 1 {name=l9 sig_type=std_logic lab=NC}
C {lab_pin.sym} -220 -500 0 0 {name=l10 sig_type=std_logic lab=PC}
C {lab_pin.sym} -180 -530 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MNC
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l13 sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 -500 0 0 {name=l14 sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 -470 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=MB3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 -500 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -470 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 -500 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -530 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -500 0 0 {name=MRN
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 580 -500 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 -470 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -500 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MRP
l=1u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 -500 0 0 {name=l30 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 -530 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -300 0 0 {name=MA1
l=1.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -620 -300 0 0 {name=l34 sig_type=std_logic lab=S1P}
C {lab_pin.sym} -580 -270 0 1 {name=l35 sig_type=std_logic lab=S0}
C {lab_pin.sym} -580 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=MA2
l=1.5u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -420 -300 0 0 {name=l38 sig_type=std_logic lab=S1N}
C {lab_pin.sym} -380 -270 0 1 {name=l39 sig_type=std_logic lab=S0}
C {lab_pin.sym} -380 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=MD1
l=1.5u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MD2
l=1.5u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MT0C
l=1u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l49 sig_type=std_logic lab=S0}
C {lab_pin.sym} 180 -300 0 0 {name=l50 sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 -270 0 1 {name=l51 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MT0
l=2u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l53 sig_type=std_logic lab=T0}
C {lab_pin.sym} 380 -300 0 0 {name=l54 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 -270 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MX1
l=5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 -300 0 0 {name=l58 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 620 -270 0 1 {name=l59 sig_type=std_logic lab=SX}
C {lab_pin.sym} 620 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MX2
l=5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 -300 0 0 {name=l62 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 820 -270 0 1 {name=l63 sig_type=std_logic lab=SX}
C {lab_pin.sym} 820 -300 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -100 0 0 {name=MY1
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -620 -100 0 0 {name=l66 sig_type=std_logic lab=A2P}
C {lab_pin.sym} -580 -70 0 1 {name=l67 sig_type=std_logic lab=SY}
C {lab_pin.sym} -580 -100 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=MY2
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -420 -100 0 0 {name=l70 sig_type=std_logic lab=A2N}
C {lab_pin.sym} -380 -70 0 1 {name=l71 sig_type=std_logic lab=SY}
C {lab_pin.sym} -380 -100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MD3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -100 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -70 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MD4
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MD5
l=5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MD6
l=5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -100 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -70 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MT1C
l=1u
w=12u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l89 sig_type=std_logic lab=SX}
C {lab_pin.sym} 580 -100 0 0 {name=l90 sig_type=std_logic lab=NC}
C {lab_pin.sym} 620 -70 0 1 {name=l91 sig_type=std_logic lab=TX}
C {lab_pin.sym} 620 -100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MT1
l=2u
w=12u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l93 sig_type=std_logic lab=TX}
C {lab_pin.sym} 780 -100 0 0 {name=l94 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 -70 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 100 0 0 {name=MT2C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l97 sig_type=std_logic lab=SY}
C {lab_pin.sym} -620 100 0 0 {name=l98 sig_type=std_logic lab=NC}
C {lab_pin.sym} -580 130 0 1 {name=l99 sig_type=std_logic lab=TY}
C {lab_pin.sym} -580 100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MT2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l101 sig_type=std_logic lab=TY}
C {lab_pin.sym} -420 100 0 0 {name=l102 sig_type=std_logic lab=NB}
C {lab_pin.sym} -380 130 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 100 0 0 {name=MLA1
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l105 sig_type=std_logic lab=D1}
C {lab_pin.sym} -220 100 0 0 {name=l106 sig_type=std_logic lab=PB}
C {lab_pin.sym} -180 70 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 100 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MLB1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l109 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 100 0 0 {name=l110 sig_type=std_logic lab=PBCM}
C {lab_pin.sym} 20 70 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MLC1
l=1u
w=24u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 100 0 0 {name=l114 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 70 0 1 {name=l115 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 100 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MLA2
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l117 sig_type=std_logic lab=D2}
C {lab_pin.sym} 380 100 0 0 {name=l118 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 70 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MLB2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l121 sig_type=std_logic lab=D2}
C {lab_pin.sym} 580 100 0 0 {name=l122 sig_type=std_logic lab=PBCM}
C {lab_pin.sym} 620 70 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MLC2
l=1u
w=24u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 100 0 0 {name=l126 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 70 0 1 {name=l127 sig_type=std_logic lab=D2}
C {lab_pin.sym} 820 100 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 300 0 0 {name=MC1
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 270 0 1 {name=l129 sig_type=std_logic lab=CP1}
C {lab_pin.sym} -620 300 0 0 {name=l130 sig_type=std_logic lab=CS}
C {lab_pin.sym} -580 330 0 1 {name=l131 sig_type=std_logic lab=SC}
C {lab_pin.sym} -580 300 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=MC2
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l133 sig_type=std_logic lab=PBCM}
C {lab_pin.sym} -420 300 0 0 {name=l134 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -380 330 0 1 {name=l135 sig_type=std_logic lab=SC}
C {lab_pin.sym} -380 300 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=MCP1
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l137 sig_type=std_logic lab=CP1}
C {lab_pin.sym} -220 300 0 0 {name=l138 sig_type=std_logic lab=CP1}
C {lab_pin.sym} -180 270 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 300 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MCP2
l=2u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l141 sig_type=std_logic lab=PBCM}
C {lab_pin.sym} -20 300 0 0 {name=l142 sig_type=std_logic lab=PBCM}
C {lab_pin.sym} 20 270 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MTCC
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l145 sig_type=std_logic lab=SC}
C {lab_pin.sym} 180 300 0 0 {name=l146 sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 330 0 1 {name=l147 sig_type=std_logic lab=TC}
C {lab_pin.sym} 220 300 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MTC
l=2u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l149 sig_type=std_logic lab=TC}
C {lab_pin.sym} 380 300 0 0 {name=l150 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 330 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -600 500 0 0 {name=R1
w=0.5e-6
l=48e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=24.8k}
C {lab_pin.sym} -600 470 0 0 {name=l153 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -600 530 0 0 {name=l154 sig_type=std_logic lab=RP}
C {sg13g2_pr/rppd.sym} -450 500 0 0 {name=R2
w=0.5e-6
l=48e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=24.8k}
C {lab_pin.sym} -450 470 0 0 {name=l155 sig_type=std_logic lab=RP}
C {lab_pin.sym} -450 530 0 0 {name=l156 sig_type=std_logic lab=CS}
C {sg13g2_pr/rppd.sym} -300 500 0 0 {name=R3
w=0.5e-6
l=48e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=24.8k}
C {lab_pin.sym} -300 470 0 0 {name=l157 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -300 530 0 0 {name=l158 sig_type=std_logic lab=RN}
C {sg13g2_pr/rppd.sym} -150 500 0 0 {name=R4
w=0.5e-6
l=48e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=24.8k}
C {lab_pin.sym} -150 470 0 0 {name=l159 sig_type=std_logic lab=RN}
C {lab_pin.sym} -150 530 0 0 {name=l160 sig_type=std_logic lab=CS}
C {../../dda_in/schematic/dda_in.sym} 300 700 0 0 {name=X1}
C {lab_pin.sym} 450 670 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 690 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 670 0 0 {name=l163 sig_type=std_logic lab=INP}
C {lab_pin.sym} 150 690 0 0 {name=l164 sig_type=std_logic lab=INN}
C {lab_pin.sym} 450 710 0 1 {name=l165 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 450 730 0 1 {name=l166 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 450 750 0 1 {name=l167 sig_type=std_logic lab=NB}
C {iopin.sym} 1200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1200 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1200 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} 1200 -480 0 0 {name=p4 lab=INN}
C {opin.sym} 1200 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1200 -400 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 1200 -360 0 0 {name=p7 lab=A1P}
C {ipin.sym} 1200 -320 0 0 {name=p8 lab=A1N}
C {ipin.sym} 1200 -280 0 0 {name=p9 lab=A2P}
C {ipin.sym} 1200 -240 0 0 {name=p10 lab=A2N}
C {opin.sym} 1200 -200 0 0 {name=p11 lab=NB}
C {opin.sym} 1200 -160 0 0 {name=p12 lab=VCM}
