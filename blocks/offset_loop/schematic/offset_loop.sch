v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset_loop: DC-offset servo of topology A (PAVO): an rhigh-degenerated nmos pair (gm ~ 1/(n Rs), sub-uA/V)} -600 -700 0 0 0.4 0.4 {}
T {integrating onto a floating cap_cmim (two halves antiparallel); loads 3/4 fixed, 1/4 from the CMFB (two pairs against VCM);} -600 -670 0 0 0.3 0.3 {}
T {CC1/CC2 to X (the sensing sides' diode: -1 x the output CM) add Miller CM capacitance; X is quiet for a differential signal.} -600 -645 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -500 0 0 {name=MBN
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} -620 -500 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -580 -470 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -500 0 0 {name=MPB
l=25u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} -420 -500 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} -380 -530 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -500 0 0 {name=M1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -220 -500 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} -180 -470 0 1 {name=l11 sig_type=std_logic lab=SP}
C {lab_pin.sym} -180 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=M2
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -500 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -470 0 1 {name=l15 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 -500 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=MT
l=8u
w=2.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -500 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -470 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MLP
l=25u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -500 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -530 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MLN
l=25u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 -500 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 -530 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -500 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -500 0 0 {name=MC1A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 -500 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 -470 0 1 {name=l31 sig_type=std_logic lab=CTA}
C {lab_pin.sym} 820 -500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -300 0 0 {name=MC2A
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l33 sig_type=std_logic lab=PCM}
C {lab_pin.sym} -620 -300 0 0 {name=l34 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -580 -270 0 1 {name=l35 sig_type=std_logic lab=CTA}
C {lab_pin.sym} -580 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=MC1B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} -420 -300 0 0 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -380 -270 0 1 {name=l39 sig_type=std_logic lab=CTB}
C {lab_pin.sym} -380 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=MC2B
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l41 sig_type=std_logic lab=PCM}
C {lab_pin.sym} -220 -300 0 0 {name=l42 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -180 -270 0 1 {name=l43 sig_type=std_logic lab=CTB}
C {lab_pin.sym} -180 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MCTA
l=12u
w=0.58u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l45 sig_type=std_logic lab=CTA}
C {lab_pin.sym} -20 -300 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MCTB
l=12u
w=0.58u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l49 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 180 -300 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -270 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPC
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l53 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 380 -300 0 0 {name=l54 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 420 -330 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPX
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 -300 0 0 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -330 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MLC1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 -300 0 0 {name=l62 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 820 -330 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -100 0 0 {name=MLC2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} -580 -70 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -620 -100 0 0 {name=l66 sig_type=std_logic lab=PCM}
C {lab_pin.sym} -580 -130 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -100 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} -600 100 0 0 {name=RP1
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -600 70 0 0 {name=l69 sig_type=std_logic lab=SP}
C {lab_pin.sym} -600 130 0 0 {name=l70 sig_type=std_logic lab=RP1}
C {sg13g2_pr/rhigh.sym} -450 100 0 0 {name=RP2
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -450 70 0 0 {name=l71 sig_type=std_logic lab=RP1}
C {lab_pin.sym} -450 130 0 0 {name=l72 sig_type=std_logic lab=RP2}
C {sg13g2_pr/rhigh.sym} -300 100 0 0 {name=RP3
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -300 70 0 0 {name=l73 sig_type=std_logic lab=RP2}
C {lab_pin.sym} -300 130 0 0 {name=l74 sig_type=std_logic lab=RP3}
C {sg13g2_pr/rhigh.sym} -150 100 0 0 {name=RP4
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -150 70 0 0 {name=l75 sig_type=std_logic lab=RP3}
C {lab_pin.sym} -150 130 0 0 {name=l76 sig_type=std_logic lab=RP4}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RP5
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 0 70 0 0 {name=l77 sig_type=std_logic lab=RP4}
C {lab_pin.sym} 0 130 0 0 {name=l78 sig_type=std_logic lab=RP5}
C {sg13g2_pr/rhigh.sym} 150 100 0 0 {name=RP6
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 150 70 0 0 {name=l79 sig_type=std_logic lab=RP5}
C {lab_pin.sym} 150 130 0 0 {name=l80 sig_type=std_logic lab=RP6}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=RP7
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 300 70 0 0 {name=l81 sig_type=std_logic lab=RP6}
C {lab_pin.sym} 300 130 0 0 {name=l82 sig_type=std_logic lab=RP7}
C {sg13g2_pr/rhigh.sym} 450 100 0 0 {name=RP8
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 450 70 0 0 {name=l83 sig_type=std_logic lab=RP7}
C {lab_pin.sym} 450 130 0 0 {name=l84 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rhigh.sym} -600 250 0 0 {name=RN1
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -600 220 0 0 {name=l85 sig_type=std_logic lab=SN}
C {lab_pin.sym} -600 280 0 0 {name=l86 sig_type=std_logic lab=RN1}
C {sg13g2_pr/rhigh.sym} -450 250 0 0 {name=RN2
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -450 220 0 0 {name=l87 sig_type=std_logic lab=RN1}
C {lab_pin.sym} -450 280 0 0 {name=l88 sig_type=std_logic lab=RN2}
C {sg13g2_pr/rhigh.sym} -300 250 0 0 {name=RN3
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -300 220 0 0 {name=l89 sig_type=std_logic lab=RN2}
C {lab_pin.sym} -300 280 0 0 {name=l90 sig_type=std_logic lab=RN3}
C {sg13g2_pr/rhigh.sym} -150 250 0 0 {name=RN4
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} -150 220 0 0 {name=l91 sig_type=std_logic lab=RN3}
C {lab_pin.sym} -150 280 0 0 {name=l92 sig_type=std_logic lab=RN4}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=RN5
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 0 220 0 0 {name=l93 sig_type=std_logic lab=RN4}
C {lab_pin.sym} 0 280 0 0 {name=l94 sig_type=std_logic lab=RN5}
C {sg13g2_pr/rhigh.sym} 150 250 0 0 {name=RN6
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 150 220 0 0 {name=l95 sig_type=std_logic lab=RN5}
C {lab_pin.sym} 150 280 0 0 {name=l96 sig_type=std_logic lab=RN6}
C {sg13g2_pr/rhigh.sym} 300 250 0 0 {name=RN7
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 300 220 0 0 {name=l97 sig_type=std_logic lab=RN6}
C {lab_pin.sym} 300 280 0 0 {name=l98 sig_type=std_logic lab=RN7}
C {sg13g2_pr/rhigh.sym} 450 250 0 0 {name=RN8
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 450 220 0 0 {name=l99 sig_type=std_logic lab=RN7}
C {lab_pin.sym} 450 280 0 0 {name=l100 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} -600 500 0 0 {name=C1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -600 470 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -600 530 0 0 {name=l102 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} -450 500 0 0 {name=C2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -450 470 0 0 {name=l103 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -450 530 0 0 {name=l104 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} -300 500 0 0 {name=CC1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -300 470 0 0 {name=l105 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -300 530 0 0 {name=l106 sig_type=std_logic lab=X}
C {sg13g2_pr/cap_cmim.sym} -150 500 0 0 {name=CC2
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -150 470 0 0 {name=l107 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -150 530 0 0 {name=l108 sig_type=std_logic lab=X}
C {iopin.sym} 1200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1200 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1200 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} 1200 -480 0 0 {name=p4 lab=INN}
C {opin.sym} 1200 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1200 -400 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 1200 -360 0 0 {name=p7 lab=NB}
C {ipin.sym} 1200 -320 0 0 {name=p8 lab=VCM}
