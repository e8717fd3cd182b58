v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {front_a: topology A's chopper front end whole (PAVO). clkgen clocks chop_mod (the square-wave drive VM/VMN of the sensor,} -1000 -1000 0 0 0.4 0.4 {}
T {between VH and VL); rst_diode resets the sense nodes SP/SN to VR every 16 clocks; amp_a (dda + servo; AUX2 held at its own VCM,} -1000 -970 0 0 0.3 0.3 {}
T {the quiet level, until the attenuator exists) amplifies to AP/AN; chop_demod demodulates to DP/DN; an rhigh-MIM low-pass} -1000 -945 0 0 0.3 0.3 {}
T {(4 x 127 kohm in series per side, 1 pF across the outputs: 157 kHz differential pole) removes the chopping ripple at OUTP/OUTN.} -1000 -920 0 0 0.3 0.3 {}
C {../../clkgen/schematic/clkgen.sym} -600 -500 0 0 {name=XCK}
C {lab_pin.sym} -490 -610 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -490 -590 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -710 -610 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -490 -570 0 1 {name=l4 sig_type=std_logic lab=P1}
C {lab_pin.sym} -490 -550 0 1 {name=l5 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -490 -530 0 1 {name=l6 sig_type=std_logic lab=P2}
C {lab_pin.sym} -490 -510 0 1 {name=l7 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -490 -490 0 1 {name=l8 sig_type=std_logic lab=D1}
C {lab_pin.sym} -490 -470 0 1 {name=l9 sig_type=std_logic lab=D1B}
C {lab_pin.sym} -490 -450 0 1 {name=l10 sig_type=std_logic lab=D2}
C {lab_pin.sym} -490 -430 0 1 {name=l11 sig_type=std_logic lab=D2B}
C {lab_pin.sym} -490 -410 0 1 {name=l12 sig_type=std_logic lab=RST}
C {lab_pin.sym} -490 -390 0 1 {name=l13 sig_type=std_logic lab=RSTB}
C {../../chop_mod/schematic/chop_mod.sym} 0 -500 0 0 {name=XMOD}
C {lab_pin.sym} -110 -550 0 0 {name=l14 sig_type=std_logic lab=VH}
C {lab_pin.sym} -110 -530 0 0 {name=l15 sig_type=std_logic lab=VL}
C {lab_pin.sym} -110 -510 0 0 {name=l16 sig_type=std_logic lab=P1}
C {lab_pin.sym} -110 -490 0 0 {name=l17 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -110 -470 0 0 {name=l18 sig_type=std_logic lab=P2}
C {lab_pin.sym} -110 -450 0 0 {name=l19 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 110 -550 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 -530 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 -510 0 1 {name=l22 sig_type=std_logic lab=VM}
C {lab_pin.sym} 110 -490 0 1 {name=l23 sig_type=std_logic lab=VMN}
C {../../rst_diode/schematic/rst_diode.sym} 600 -500 0 0 {name=XRST}
C {lab_pin.sym} 490 -510 0 0 {name=l24 sig_type=std_logic lab=VR}
C {lab_pin.sym} 490 -490 0 0 {name=l25 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 710 -510 0 1 {name=l26 sig_type=std_logic lab=SP}
C {lab_pin.sym} 710 -490 0 1 {name=l27 sig_type=std_logic lab=SN}
C {../../amp_a/schematic/amp_a.sym} -600 0 0 0 {name=XAMP}
C {lab_pin.sym} -450 -50 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -450 -30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -750 -50 0 0 {name=l30 sig_type=std_logic lab=SP}
C {lab_pin.sym} -750 -30 0 0 {name=l31 sig_type=std_logic lab=SN}
C {lab_pin.sym} -450 -10 0 1 {name=l32 sig_type=std_logic lab=AP}
C {lab_pin.sym} -450 10 0 1 {name=l33 sig_type=std_logic lab=AN}
C {lab_pin.sym} -750 -10 0 0 {name=l34 sig_type=std_logic lab=VCMA}
C {lab_pin.sym} -750 10 0 0 {name=l35 sig_type=std_logic lab=VCMA}
C {lab_pin.sym} -450 30 0 1 {name=l36 sig_type=std_logic lab=NB}
C {lab_pin.sym} -450 50 0 1 {name=l37 sig_type=std_logic lab=VCMA}
C {../../chop_demod/schematic/chop_demod.sym} 0 0 0 0 {name=XDEM}
C {lab_pin.sym} -110 -50 0 0 {name=l38 sig_type=std_logic lab=AP}
C {lab_pin.sym} -110 -30 0 0 {name=l39 sig_type=std_logic lab=AN}
C {lab_pin.sym} -110 -10 0 0 {name=l40 sig_type=std_logic lab=D1}
C {lab_pin.sym} -110 10 0 0 {name=l41 sig_type=std_logic lab=D1B}
C {lab_pin.sym} -110 30 0 0 {name=l42 sig_type=std_logic lab=D2}
C {lab_pin.sym} -110 50 0 0 {name=l43 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 110 -50 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 -30 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 -10 0 1 {name=l46 sig_type=std_logic lab=DP}
C {lab_pin.sym} 110 10 0 1 {name=l47 sig_type=std_logic lab=DN}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RFP1
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 400 -30 0 0 {name=l48 sig_type=std_logic lab=DP}
C {lab_pin.sym} 400 30 0 0 {name=l49 sig_type=std_logic lab=FP1}
C {sg13g2_pr/rhigh.sym} 550 0 0 0 {name=RFP2
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 550 -30 0 0 {name=l50 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 550 30 0 0 {name=l51 sig_type=std_logic lab=FP2}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=RFP3
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 700 -30 0 0 {name=l52 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 700 30 0 0 {name=l53 sig_type=std_logic lab=FP3}
C {sg13g2_pr/rhigh.sym} 850 0 0 0 {name=RFP4
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 850 -30 0 0 {name=l54 sig_type=std_logic lab=FP3}
C {lab_pin.sym} 850 30 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RFN1
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 400 170 0 0 {name=l56 sig_type=std_logic lab=DN}
C {lab_pin.sym} 400 230 0 0 {name=l57 sig_type=std_logic lab=FN1}
C {sg13g2_pr/rhigh.sym} 550 200 0 0 {name=RFN2
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 550 170 0 0 {name=l58 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 550 230 0 0 {name=l59 sig_type=std_logic lab=FN2}
C {sg13g2_pr/rhigh.sym} 700 200 0 0 {name=RFN3
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 700 170 0 0 {name=l60 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 700 230 0 0 {name=l61 sig_type=std_logic lab=FN3}
C {sg13g2_pr/rhigh.sym} 850 200 0 0 {name=RFN4
w=0.5e-6
l=43e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=127k}
C {lab_pin.sym} 850 170 0 0 {name=l62 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 850 230 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CF
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l64 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 430 0 0 {name=l65 sig_type=std_logic lab=OUTN}
C {iopin.sym} 1200 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1200 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1200 -620 0 0 {name=p3 lab=CLK}
C {ipin.sym} 1200 -580 0 0 {name=p4 lab=VH}
C {ipin.sym} 1200 -540 0 0 {name=p5 lab=VL}
C {ipin.sym} 1200 -500 0 0 {name=p6 lab=VR}
C {opin.sym} 1200 -460 0 0 {name=p7 lab=VM}
C {opin.sym} 1200 -420 0 0 {name=p8 lab=VMN}
C {iopin.sym} 1200 -380 0 0 {name=p9 lab=SP}
C {iopin.sym} 1200 -340 0 0 {name=p10 lab=SN}
C {opin.sym} 1200 -300 0 0 {name=p11 lab=OUTP}
C {opin.sym} 1200 -260 0 0 {name=p12 lab=OUTN}
