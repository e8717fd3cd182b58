v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rst_diode: the sense nodes' reset, a pMOS in its own n-well per node (body at its source, VR)} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=VR}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VR}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VR}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=RSTB}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=SP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=SN}
