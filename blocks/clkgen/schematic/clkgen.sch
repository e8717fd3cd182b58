v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen} 0 -300 0 0 0.4 0.4 {}
C {../../clkgen/schematic/clkgen_inv.sym} 0 0 0 0 {name=XCI0}
C {lab_pin.sym} -110 -20 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 110 -20 0 1 {name=l2 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 110 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_inv.sym} 300 0 0 0 {name=XCI1}
C {lab_pin.sym} 190 -20 0 0 {name=l5 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 410 -20 0 1 {name=l6 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 410 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_dff.sym} 600 0 0 0 {name=XF0}
C {lab_pin.sym} 490 -30 0 0 {name=l9 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 490 -10 0 0 {name=l10 sig_type=std_logic lab=CK0}
C {lab_pin.sym} 710 -30 0 1 {name=l11 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 710 -10 0 1 {name=l12 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 710 10 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_dff.sym} 900 0 0 0 {name=XF1}
C {lab_pin.sym} 790 -30 0 0 {name=l15 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 790 -10 0 0 {name=l16 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 1010 -30 0 1 {name=l17 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1010 -10 0 1 {name=l18 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1010 10 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1010 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_dff.sym} 1200 0 0 0 {name=XF2}
C {lab_pin.sym} 1090 -30 0 0 {name=l21 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1090 -10 0 0 {name=l22 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1310 -30 0 1 {name=l23 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1310 -10 0 1 {name=l24 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1310 10 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_dff.sym} 1500 0 0 0 {name=XF3}
C {lab_pin.sym} 1390 -30 0 0 {name=l27 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 1390 -10 0 0 {name=l28 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1610 -30 0 1 {name=l29 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1610 -10 0 1 {name=l30 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 1610 10 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1610 30 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_dff.sym} 0 200 0 0 {name=XF4}
C {lab_pin.sym} -110 170 0 0 {name=l33 sig_type=std_logic lab=QB4}
C {lab_pin.sym} -110 190 0 0 {name=l34 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 110 170 0 1 {name=l35 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 110 190 0 1 {name=l36 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 110 210 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_dff.sym} 300 200 0 0 {name=XF5}
C {lab_pin.sym} 190 170 0 0 {name=l39 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 190 190 0 0 {name=l40 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 410 170 0 1 {name=l41 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 410 190 0 1 {name=l42 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 410 210 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nand4.sym} 600 200 0 0 {name=XG0}
C {lab_pin.sym} 490 170 0 0 {name=l45 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 490 190 0 0 {name=l46 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 490 210 0 0 {name=l47 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 490 230 0 0 {name=l48 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 710 170 0 1 {name=l49 sig_type=std_logic lab=N4}
C {lab_pin.sym} 710 190 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 210 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_inv.sym} 900 200 0 0 {name=XG1}
C {lab_pin.sym} 790 180 0 0 {name=l52 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1010 180 0 1 {name=l53 sig_type=std_logic lab=H}
C {lab_pin.sym} 1010 200 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1010 220 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nand2.sym} 1200 200 0 0 {name=XG2}
C {lab_pin.sym} 1090 180 0 0 {name=l56 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1090 200 0 0 {name=l57 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1310 180 0 1 {name=l58 sig_type=std_logic lab=P2EN}
C {lab_pin.sym} 1310 200 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 220 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nand2.sym} 1500 200 0 0 {name=XG3}
C {lab_pin.sym} 1390 180 0 0 {name=l61 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1390 200 0 0 {name=l62 sig_type=std_logic lab=H}
C {lab_pin.sym} 1610 180 0 1 {name=l63 sig_type=std_logic lab=C2N}
C {lab_pin.sym} 1610 200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1610 220 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nor2.sym} 0 400 0 0 {name=XG4}
C {lab_pin.sym} -110 380 0 0 {name=l66 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -110 400 0 0 {name=l67 sig_type=std_logic lab=C2N}
C {lab_pin.sym} 110 380 0 1 {name=l68 sig_type=std_logic lab=C2}
C {lab_pin.sym} 110 400 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 420 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_dff.sym} 300 400 0 0 {name=XFR}
C {lab_pin.sym} 190 370 0 0 {name=l71 sig_type=std_logic lab=C2}
C {lab_pin.sym} 190 390 0 0 {name=l72 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 410 370 0 1 {name=l73 sig_type=std_logic lab=R}
C {lab_pin.sym} 410 390 0 1 {name=l74 sig_type=std_logic lab=RN}
C {lab_pin.sym} 410 410 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 430 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nor2.sym} 600 400 0 0 {name=XN1}
C {lab_pin.sym} 490 380 0 0 {name=l77 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 490 400 0 0 {name=l78 sig_type=std_logic lab=DL2}
C {lab_pin.sym} 710 380 0 1 {name=l79 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 710 400 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 420 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nor2.sym} 900 400 0 0 {name=XN2}
C {lab_pin.sym} 790 380 0 0 {name=l82 sig_type=std_logic lab=P2EN}
C {lab_pin.sym} 790 400 0 0 {name=l83 sig_type=std_logic lab=DL1}
C {lab_pin.sym} 1010 380 0 1 {name=l84 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1010 400 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1010 420 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invd.sym} 1200 400 0 0 {name=XD10}
C {lab_pin.sym} 1090 380 0 0 {name=l87 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1310 380 0 1 {name=l88 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 1310 400 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 420 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invd.sym} 1500 400 0 0 {name=XD11}
C {lab_pin.sym} 1390 380 0 0 {name=l91 sig_type=std_logic lab=DA1}
C {lab_pin.sym} 1610 380 0 1 {name=l92 sig_type=std_logic lab=DL1}
C {lab_pin.sym} 1610 400 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1610 420 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invd.sym} 0 600 0 0 {name=XD20}
C {lab_pin.sym} -110 580 0 0 {name=l95 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 110 580 0 1 {name=l96 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 110 600 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 620 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invd.sym} 300 600 0 0 {name=XD21}
C {lab_pin.sym} 190 580 0 0 {name=l99 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 410 580 0 1 {name=l100 sig_type=std_logic lab=DL2}
C {lab_pin.sym} 410 600 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 620 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_inv.sym} 600 600 0 0 {name=XB10}
C {lab_pin.sym} 490 580 0 0 {name=l103 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 710 580 0 1 {name=l104 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 710 600 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 620 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 900 600 0 0 {name=XB11}
C {lab_pin.sym} 790 580 0 0 {name=l107 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 1010 580 0 1 {name=l108 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1010 600 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1010 620 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 1200 600 0 0 {name=XB12}
C {lab_pin.sym} 1090 580 0 0 {name=l111 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1310 580 0 1 {name=l112 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1310 600 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 620 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_inv.sym} 1500 600 0 0 {name=XB20}
C {lab_pin.sym} 1390 580 0 0 {name=l115 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1610 580 0 1 {name=l116 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 1610 600 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1610 620 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 0 800 0 0 {name=XB21}
C {lab_pin.sym} -110 780 0 0 {name=l119 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 110 780 0 1 {name=l120 sig_type=std_logic lab=P2}
C {lab_pin.sym} 110 800 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 820 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 300 800 0 0 {name=XB22}
C {lab_pin.sym} 190 780 0 0 {name=l123 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 410 780 0 1 {name=l124 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 410 800 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 820 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_inv.sym} 600 800 0 0 {name=XB30}
C {lab_pin.sym} 490 780 0 0 {name=l127 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 710 780 0 1 {name=l128 sig_type=std_logic lab=DA3}
C {lab_pin.sym} 710 800 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 820 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 900 800 0 0 {name=XB31}
C {lab_pin.sym} 790 780 0 0 {name=l131 sig_type=std_logic lab=DA3}
C {lab_pin.sym} 1010 780 0 1 {name=l132 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1010 800 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1010 820 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 1200 800 0 0 {name=XB32}
C {lab_pin.sym} 1090 780 0 0 {name=l135 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 1310 780 0 1 {name=l136 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1310 800 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 820 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_inv.sym} 1500 800 0 0 {name=XB40}
C {lab_pin.sym} 1390 780 0 0 {name=l139 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 1610 780 0 1 {name=l140 sig_type=std_logic lab=DA4}
C {lab_pin.sym} 1610 800 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1610 820 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 0 1000 0 0 {name=XB41}
C {lab_pin.sym} -110 980 0 0 {name=l143 sig_type=std_logic lab=DA4}
C {lab_pin.sym} 110 980 0 1 {name=l144 sig_type=std_logic lab=D2}
C {lab_pin.sym} 110 1000 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 1020 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 300 1000 0 0 {name=XB42}
C {lab_pin.sym} 190 980 0 0 {name=l147 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 410 980 0 1 {name=l148 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 410 1000 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 1020 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 600 1000 0 0 {name=XB50}
C {lab_pin.sym} 490 980 0 0 {name=l151 sig_type=std_logic lab=RN}
C {lab_pin.sym} 710 980 0 1 {name=l152 sig_type=std_logic lab=RST}
C {lab_pin.sym} 710 1000 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 1020 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_invx4.sym} 900 1000 0 0 {name=XB51}
C {lab_pin.sym} 790 980 0 0 {name=l155 sig_type=std_logic lab=R}
C {lab_pin.sym} 1010 980 0 1 {name=l156 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1010 1000 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1010 1020 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {demodulator phase gating: SR latch S set by R, cleared by PH2; D1 blanked while S (the P1 half after the reset); XG6 matches D2's delay} 0 1110 0 0 0.3 0.3 {}
C {../../clkgen/schematic/clkgen_nor2.sym} 0 1200 0 0 {name=XL1}
C {lab_pin.sym} -110 1180 0 0 {name=l159 sig_type=std_logic lab=R}
C {lab_pin.sym} -110 1200 0 0 {name=l160 sig_type=std_logic lab=S}
C {lab_pin.sym} 110 1180 0 1 {name=l161 sig_type=std_logic lab=SN}
C {lab_pin.sym} 110 1200 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 1220 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nor2.sym} 300 1200 0 0 {name=XL2}
C {lab_pin.sym} 190 1180 0 0 {name=l164 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 190 1200 0 0 {name=l165 sig_type=std_logic lab=SN}
C {lab_pin.sym} 410 1180 0 1 {name=l166 sig_type=std_logic lab=S}
C {lab_pin.sym} 410 1200 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 1220 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nor2.sym} 600 1200 0 0 {name=XG5}
C {lab_pin.sym} 490 1180 0 0 {name=l169 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 490 1200 0 0 {name=l170 sig_type=std_logic lab=S}
C {lab_pin.sym} 710 1180 0 1 {name=l171 sig_type=std_logic lab=PH1D}
C {lab_pin.sym} 710 1200 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 710 1220 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {../../clkgen/schematic/clkgen_nor2.sym} 900 1200 0 0 {name=XG6}
C {lab_pin.sym} 790 1180 0 0 {name=l174 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 790 1200 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1010 1180 0 1 {name=l176 sig_type=std_logic lab=PH2D}
C {lab_pin.sym} 1010 1200 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1010 1220 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -110 0 0 {name=p4 lab=P1}
C {opin.sym} -400 -80 0 0 {name=p5 lab=P1B}
C {opin.sym} -400 -50 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -20 0 0 {name=p7 lab=P2B}
C {opin.sym} -400 10 0 0 {name=p8 lab=D1}
C {opin.sym} -400 40 0 0 {name=p9 lab=D1B}
C {opin.sym} -400 70 0 0 {name=p10 lab=D2}
C {opin.sym} -400 100 0 0 {name=p11 lab=D2B}
C {opin.sym} -400 130 0 0 {name=p12 lab=RST}
C {opin.sym} -400 160 0 0 {name=p13 lab=RSTB}
