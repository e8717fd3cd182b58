v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_invx4} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {opin.sym} -400 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
