v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen CACE bench: the supply current over two chopper periods, as the plain tran deck (bench/clocked.cir, bench/tran.ctl)} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vclk value="pulse(0 CACE\{vdd\} 0 1n 1n 124n 250n)" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=clks}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {res.sym} -200 -450 0 0 {name=Rclk value=1k m=1}
C {capa.sym} -100 -450 0 0 {name=Cclk value=1p m=1 savecurrent=false}
C {lab_pin.sym} -100 -480 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} -100 -420 0 0 {name=l10 sig_type=std_logic lab=GND}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=clks}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=clk}
T {the 4 MHz clock through 1 kohm into 1 pF (its pad and wire), every output into CL} -600 -330 0 0 0.25 0.25 {}
C {clkgen.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 110 -110 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 -110 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 110 -70 0 1 {name=l24 sig_type=std_logic lab=p1}
C {lab_pin.sym} 110 -50 0 1 {name=l25 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 110 -30 0 1 {name=l26 sig_type=std_logic lab=p2}
C {lab_pin.sym} 110 -10 0 1 {name=l27 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 110 10 0 1 {name=l28 sig_type=std_logic lab=d1}
C {lab_pin.sym} 110 30 0 1 {name=l29 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 110 50 0 1 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 110 70 0 1 {name=l31 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 110 90 0 1 {name=l32 sig_type=std_logic lab=rst}
C {lab_pin.sym} 110 110 0 1 {name=l33 sig_type=std_logic lab=rstb}
C {capa.sym} 300 60 0 0 {name=CLp1 value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 300 90 0 0 {name=l35 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=CLp1b value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l36 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 400 90 0 0 {name=l37 sig_type=std_logic lab=GND}
C {capa.sym} 500 60 0 0 {name=CLp2 value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 500 30 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 500 90 0 0 {name=l39 sig_type=std_logic lab=GND}
C {capa.sym} 600 60 0 0 {name=CLp2b value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 600 30 0 0 {name=l40 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 600 90 0 0 {name=l41 sig_type=std_logic lab=GND}
C {capa.sym} 700 60 0 0 {name=CLd1 value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 700 30 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 90 0 0 {name=l43 sig_type=std_logic lab=GND}
C {capa.sym} 800 60 0 0 {name=CLd1b value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 800 30 0 0 {name=l44 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 800 90 0 0 {name=l45 sig_type=std_logic lab=GND}
C {capa.sym} 900 60 0 0 {name=CLd2 value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 900 30 0 0 {name=l46 sig_type=std_logic lab=d2}
C {lab_pin.sym} 900 90 0 0 {name=l47 sig_type=std_logic lab=GND}
C {capa.sym} 1000 60 0 0 {name=CLd2b value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 1000 30 0 0 {name=l48 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 1000 90 0 0 {name=l49 sig_type=std_logic lab=GND}
C {capa.sym} 1100 60 0 0 {name=CLrst value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 1100 30 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1100 90 0 0 {name=l51 sig_type=std_logic lab=GND}
C {capa.sym} 1200 60 0 0 {name=CLrstb value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 1200 30 0 0 {name=l52 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1200 90 0 0 {name=l53 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}
.lib cornerRES.lib res_CACE\{rc_corner\}
.lib cornerCAP.lib cap_CACE\{rc_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* every node gets 1 Tohm to ground, as in the plain ngspice decks (block.yaml rshunt: the counter
* finds no operating point without it)
.option rshunt=1e12
"}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
option trtol=1
tran 5n 3u
meas tran iavg avg i(Vdd) from=1u to=3u
* one row of data: the average into a plot of one point (wrdata writes a tran plot's vector
* once per time point)
setplot const
let idd = -tran1.iavg
print idd
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data idd
.endc
"}
