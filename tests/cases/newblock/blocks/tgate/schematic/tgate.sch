v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: one CMOS transmission gate between A and B (the flow's minimal block of a new kind)} -300 -320 0 0 0.4 0.4 {}
T {EN high, ENB low: A and B joined; nmos body at VSS, pmos body at VDD} -300 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {iopin.sym} 200 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 200 -200 0 0 {name=p2 lab=VSS}
C {iopin.sym} 200 -160 0 0 {name=p3 lab=A}
C {iopin.sym} 200 -120 0 0 {name=p4 lab=B}
C {ipin.sym} 200 -80 0 0 {name=p5 lab=EN}
C {ipin.sym} 200 -40 0 0 {name=p6 lab=ENB}
