v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_dff} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=QN}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MN4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 sig_type=std_logic lab=QN}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 320 230 0 1 {name=l31 sig_type=std_logic lab=n3}
C {lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=Y}
C {lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MN6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=QN}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1220 170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=CK}
C {opin.sym} -400 -140 0 0 {name=p3 lab=Q}
C {opin.sym} -400 -110 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
