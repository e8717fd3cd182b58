v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_demod CACE bench: output offset from the switches' mismatch, Monte Carlo, as the plain mc deck (bench/driven.cir, bench/mc.ctl)} -560 -760 0 0 0.4 0.4 {}
C {vsource.sym} -500 -650 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -680 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -620 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -650 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -680 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -620 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -650 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -680 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -620 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -650 0 0 {name=Vid value="dc 0 ac 1" m=1 savecurrent=false}
C {lab_pin.sym} -200 -680 0 0 {name=l7 sig_type=std_logic lab=vid}
C {lab_pin.sym} -200 -620 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vcvs.sym} -60 -650 0 0 {name=Esp value="0.5"}
C {lab_pin.sym} -60 -680 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} -60 -620 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -100 -670 0 0 {name=l11 sig_type=std_logic lab=vid}
C {lab_pin.sym} -100 -630 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vcvs.sym} 60 -650 0 0 {name=Esn value="-0.5"}
C {lab_pin.sym} 60 -680 0 0 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 60 -620 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -670 0 0 {name=l15 sig_type=std_logic lab=vid}
C {lab_pin.sym} 20 -630 0 0 {name=l16 sig_type=std_logic lab=GND}
C {res.sym} 160 -650 0 0 {name=Rsp value=67k m=1}
C {lab_pin.sym} 160 -680 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 160 -620 0 0 {name=l18 sig_type=std_logic lab=inp}
C {res.sym} 250 -650 0 0 {name=Rsn value=67k m=1}
C {lab_pin.sym} 250 -680 0 0 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 250 -620 0 0 {name=l20 sig_type=std_logic lab=inn}
C {vsource.sym} -500 -450 0 0 {name=Vd1 value="pulse(\{vdd\} 0 499n 1n 1n 505n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} -500 -420 0 0 {name=l26 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vd1b value="pulse(0 \{vdd\} 499n 1n 1n 505n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l27 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -400 -420 0 0 {name=l28 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vd2 value="pulse(0 \{vdd\} 505n 1n 1n 493n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l29 sig_type=std_logic lab=d2}
C {lab_pin.sym} -300 -420 0 0 {name=l30 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vd2b value="pulse(\{vdd\} 0 505n 1n 1n 493n 1u)" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l31 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -200 -420 0 0 {name=l32 sig_type=std_logic lab=GND}
C {chop_demod.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -110 -50 0 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} -110 -30 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} -110 -10 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} -110 10 0 0 {name=l36 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -110 30 0 0 {name=l37 sig_type=std_logic lab=d2}
C {lab_pin.sym} -110 50 0 0 {name=l38 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 110 -50 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 -30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -10 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 110 10 0 1 {name=l42 sig_type=std_logic lab=outn}
C {capa.sym} 300 60 0 0 {name=CLp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 90 0 0 {name=l44 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=CLn value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 90 0 0 {name=l46 sig_type=std_logic lab=GND}
T {driven front end (blocks/chop_demod/bench/driven.cir): the DDA as vid (0) around Vcm through 67 kohm (its pole all on the load); phases as clkgen gives them (1 MHz, 1 ns edges, 6 ns gap); CL (the VGA's input) on each output} -600 160 0 0 0.25 0.25 {}
C {code_shown.sym} 600 -700 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}_mismatch
.lib cornerRES.lib res_CACE\{rc_corner\}_mismatch
.lib cornerCAP.lib cap_CACE\{rc_corner\}_mismatch
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* the plain decks' parameters (pavo/benches.py)
.param vdd=CACE\{vdd\} vcm=CACE\{vcm\} cload=CACE\{cload\}
"}
C {code_shown.sym} 600 -350 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as blocks/chop_demod/bench/mc.ctl: per sample two chopper periods with the DDA at rest, the
* output's average over the second
setplot const
let n = CACE\{mc_samples\}
let os = vector(n)
let k = 0
setseed CACE\{mc_seed\}
repeat CACE\{mc_samples\}
  reset
  option reltol=1e-6
  tran 2n 2.1u
  let vo = v(outp)-v(outn)
  meas tran vavg avg vo from=1.0055u to=2.0055u
  let os[k] = vavg*1e6
  let k = k + 1
  destroy all
end
setplot const
let m = mean(os)
let s = sqrt(mean((os-m)^2)*n/(n-1))
* referred to the sensor's v_oc through the DDA's gain, figures.py G_OC = 10^(31/20) x 60/138;
* in volts (CACE takes SI)
let g_oc = 10^(31/20)*60/138
let offset = (abs(m) + 3*s)*1e-6/g_oc
let offset_out = (abs(m) + 3*s)*1e-6
let offset_out_mean = m*1e-6
let offset_out_sigma = s*1e-6
print offset offset_out offset_out_mean offset_out_sigma
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data offset offset_out offset_out_mean offset_out_sigma
.endc
"}
