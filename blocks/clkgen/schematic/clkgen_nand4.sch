v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_nand4} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=C}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=D}
C {opin.sym} -400 -80 0 0 {name=p5 lab=Y}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
