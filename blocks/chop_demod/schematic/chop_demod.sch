v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_demod: the passive demodulator at the DDA's output (cross-coupled transmission gates)} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1
l=0.4u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP2
l=0.4u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=D2}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MP3
l=0.4u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 320 170 0 1 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=D2}
C {lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MP4
l=0.4u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 920 170 0 1 {name=l31 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=D1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=D1B}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=D2}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=D2B}
C {opin.sym} -400 -60 0 0 {name=p9 lab=OUTP}
C {opin.sym} -400 -30 0 0 {name=p10 lab=OUTN}
