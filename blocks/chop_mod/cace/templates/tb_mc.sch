v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_mod CACE bench: differential charge per modulation edge, mismatch Monte Carlo, as the plain mc deck (bench/sensor.cir, bench/mc.ctl)} -560 -760 0 0 0.4 0.4 {}
C {vsource.sym} -500 -650 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -680 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -620 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -650 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -680 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -620 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -650 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -680 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -620 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -650 0 0 {name=Vh value="\{vcm+1\}" m=1 savecurrent=false}
C {lab_pin.sym} -200 -680 0 0 {name=l7 sig_type=std_logic lab=vh}
C {lab_pin.sym} -200 -620 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -650 0 0 {name=Vl value="\{vcm-1\}" m=1 savecurrent=false}
C {lab_pin.sym} -100 -680 0 0 {name=l9 sig_type=std_logic lab=vl}
C {lab_pin.sym} -100 -620 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vsource.sym} -500 -450 0 0 {name=Vp1 value="pulse(\{vdd\} 0 49n 1n 1n 505n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} -500 -420 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vp1b value="pulse(0 \{vdd\} 49n 1n 1n 505n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l13 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -400 -420 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vp2 value="pulse(0 \{vdd\} 55n 1n 1n 493n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} -300 -420 0 0 {name=l16 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vp2b value="pulse(\{vdd\} 0 55n 1n 1n 493n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l17 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -200 -420 0 0 {name=l18 sig_type=std_logic lab=GND}
C {chop_mod.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -110 -50 0 0 {name=l19 sig_type=std_logic lab=vh}
C {lab_pin.sym} -110 -30 0 0 {name=l20 sig_type=std_logic lab=vl}
C {lab_pin.sym} -110 -10 0 0 {name=l21 sig_type=std_logic lab=p1}
C {lab_pin.sym} -110 10 0 0 {name=l22 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -110 30 0 0 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} -110 50 0 0 {name=l24 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 110 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -10 0 1 {name=l27 sig_type=std_logic lab=vm}
C {lab_pin.sym} 110 10 0 1 {name=l28 sig_type=std_logic lab=vmn}
C {capa.sym} 300 60 0 0 {name=CLm value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l29 sig_type=std_logic lab=vm}
C {lab_pin.sym} 300 90 0 0 {name=l30 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=CLmn value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l31 sig_type=std_logic lab=vmn}
C {lab_pin.sym} 400 90 0 0 {name=l32 sig_type=std_logic lab=GND}
C {capa.sym} -600 250 0 0 {name=Ca value="\{c0+dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -600 220 0 0 {name=l33 sig_type=std_logic lab=vm}
C {lab_pin.sym} -600 280 0 0 {name=l34 sig_type=std_logic lab=sp}
C {capa.sym} -510 250 0 0 {name=Cb value="\{c0-dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -510 220 0 0 {name=l35 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -510 280 0 0 {name=l36 sig_type=std_logic lab=sp}
C {capa.sym} -420 250 0 0 {name=Cc value="\{c0-dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -420 220 0 0 {name=l37 sig_type=std_logic lab=vm}
C {lab_pin.sym} -420 280 0 0 {name=l38 sig_type=std_logic lab=sn}
C {capa.sym} -330 250 0 0 {name=Cd value="\{c0+dc\}" m=1 savecurrent=false}
C {lab_pin.sym} -330 220 0 0 {name=l39 sig_type=std_logic lab=vmn}
C {lab_pin.sym} -330 280 0 0 {name=l40 sig_type=std_logic lab=sn}
C {capa.sym} -240 250 0 0 {name=Cps value="\{cp\}" m=1 savecurrent=false}
C {lab_pin.sym} -240 220 0 0 {name=l41 sig_type=std_logic lab=sp}
C {lab_pin.sym} -240 280 0 0 {name=l42 sig_type=std_logic lab=GND}
C {capa.sym} -150 250 0 0 {name=Cpn value="\{cp\}" m=1 savecurrent=false}
C {lab_pin.sym} -150 220 0 0 {name=l43 sig_type=std_logic lab=sn}
C {lab_pin.sym} -150 280 0 0 {name=l44 sig_type=std_logic lab=GND}
C {capa.sym} -60 250 0 0 {name=Cinp value="80f" m=1 savecurrent=false}
C {lab_pin.sym} -60 220 0 0 {name=l45 sig_type=std_logic lab=sp}
C {lab_pin.sym} -60 280 0 0 {name=l46 sig_type=std_logic lab=GND}
C {capa.sym} 30 250 0 0 {name=Cinn value="80f" m=1 savecurrent=false}
C {lab_pin.sym} 30 220 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 30 280 0 0 {name=l48 sig_type=std_logic lab=GND}
C {res.sym} 120 250 0 0 {name=Rbp value="1e9" m=1}
C {lab_pin.sym} 120 220 0 0 {name=l49 sig_type=std_logic lab=sp}
C {lab_pin.sym} 120 280 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {res.sym} 210 250 0 0 {name=Rbn value="1e9" m=1}
C {lab_pin.sym} 210 220 0 0 {name=l51 sig_type=std_logic lab=sn}
C {lab_pin.sym} 210 280 0 0 {name=l52 sig_type=std_logic lab=vcm}
T {sensor front end (blocks/chop_mod/bench/sensor.cir): VH, VL = VR +- 1 V; phases as clkgen gives them (1 MHz, 1 ns edges, 6 ns gap); CL on each electrode; the sensor model (SP: C0+dC from VM, C0-dC from VMN; SN mirrored; Cp to ground); the DDA's 80 fF and the 1 Gohm reset stand-in on each sense node} -600 330 0 0 0.25 0.25 {}
C {code_shown.sym} 600 -700 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}_mismatch
.lib cornerRES.lib res_CACE\{rc_corner\}_mismatch
.lib cornerCAP.lib cap_CACE\{rc_corner\}_mismatch
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* the plain decks' parameters (pavo/benches.py) and the sensor's (pavo/sensor.py)
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} cload=CACE\{cload\}
.param c0=CACE\{c0\} dc=CACE\{dc\} cp=CACE\{cp\}
"}
C {code_shown.sym} 600 -350 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as blocks/chop_mod/bench/mc.ctl: per sample one transient over a period, at each phase's fall
* the sense nodes' move from 1 ns before to 5 ns after, times 140 fF
setplot const
let n = CACE\{mc_samples\}
let qd = vector(2*n)
let qc = vector(2*n)
let k = 0
setseed CACE\{mc_seed\}
repeat CACE\{mc_samples\}
  reset
  option reltol=1e-6
  tran 0.2n 0.56u
  meas tran sp_a find v(sp) at=0.0485u
  meas tran sn_a find v(sn) at=0.0485u
  meas tran sp_b find v(sp) at=0.0545u
  meas tran sn_b find v(sn) at=0.0545u
  meas tran sp_c find v(sp) at=0.5485u
  meas tran sn_c find v(sn) at=0.5485u
  meas tran sp_d find v(sp) at=0.5545u
  meas tran sn_d find v(sn) at=0.5545u
  let qd[2*k] = 140*((sp_b - sp_a) - (sn_b - sn_a))
  let qd[2*k+1] = 140*((sp_d - sp_c) - (sn_d - sn_c))
  let qc[2*k] = 140*((sp_b - sp_a) + (sn_b - sn_a))/2
  let qc[2*k+1] = 140*((sp_d - sp_c) + (sn_d - sn_c))/2
  let k = k + 1
  destroy all
end
setplot const
let qd1 = vector(n)
let qd2 = vector(n)
let j = 0
repeat CACE\{mc_samples\}
  let qd1[j] = qd[2*j]
  let qd2[j] = qd[2*j+1]
  let j = j + 1
end
let m1 = mean(qd1)
let m2 = mean(qd2)
let s1 = sqrt(mean((qd1-m1)^2)*n/(n-1))
let s2 = sqrt(mean((qd2-m2)^2)*n/(n-1))
* in coulombs (CACE takes SI; 140 x V is fC)
let q_mis = max(abs(m1)+3*s1, abs(m2)+3*s2)*1e-15
let q_mean = (m1*(abs(m1) gt abs(m2)) + m2*(abs(m1) le abs(m2)))*1e-15
let q_sigma = max(s1, s2)*1e-15
let q_cm = mean(qc)*1e-15
print q_mis q_mean q_sigma q_cm
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data q_mis q_mean q_sigma q_cm
.endc
"}
