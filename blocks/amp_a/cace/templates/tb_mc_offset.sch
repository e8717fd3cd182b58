v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_a CACE bench: output offset with the servo closed, fixed-seed mismatch Monte Carlo (|mean|+3 sigma)} -560 -760 0 0 0.4 0.4 {}
C {vsource.sym} -500 -650 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -680 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -620 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -650 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -680 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -620 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -650 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -680 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -620 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -650 0 0 {name=Vid value="0" m=1 savecurrent=false}
C {lab_pin.sym} -200 -680 0 0 {name=l7 sig_type=std_logic lab=vid}
C {lab_pin.sym} -200 -620 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -650 0 0 {name=Vx2 value="0" m=1 savecurrent=false}
C {lab_pin.sym} -100 -680 0 0 {name=l9 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -100 -620 0 0 {name=l10 sig_type=std_logic lab=GND}
C {vcvs.sym} -560 -450 0 0 {name=Ep value="0.5"}
C {lab_pin.sym} -560 -480 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} -560 -420 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -600 -470 0 0 {name=l13 sig_type=std_logic lab=vid}
C {lab_pin.sym} -600 -430 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vcvs.sym} -440 -450 0 0 {name=En value="-0.5"}
C {lab_pin.sym} -440 -480 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} -440 -420 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -470 0 0 {name=l17 sig_type=std_logic lab=vid}
C {lab_pin.sym} -480 -430 0 0 {name=l18 sig_type=std_logic lab=GND}
C {vcvs.sym} -320 -450 0 0 {name=Ea2p value="0.5"}
C {lab_pin.sym} -320 -480 0 0 {name=l19 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -320 -420 0 0 {name=l20 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -360 -470 0 0 {name=l21 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -360 -430 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vcvs.sym} -200 -450 0 0 {name=Ea2n value="-0.5"}
C {lab_pin.sym} -200 -480 0 0 {name=l23 sig_type=std_logic lab=a2n}
C {lab_pin.sym} -200 -420 0 0 {name=l24 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} -240 -470 0 0 {name=l25 sig_type=std_logic lab=vx2}
C {lab_pin.sym} -240 -430 0 0 {name=l26 sig_type=std_logic lab=GND}
C {isource.sym} -80 -450 0 0 {name=Icmp value="dc 0 ac 0"}
C {lab_pin.sym} -80 -480 0 0 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -420 0 0 {name=l28 sig_type=std_logic lab=outp}
C {isource.sym} 20 -450 0 0 {name=Icmn value="dc 0 ac 0"}
C {lab_pin.sym} 20 -480 0 0 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 20 -420 0 0 {name=l30 sig_type=std_logic lab=outn}
T {direct front end (blocks/amp_a/bench/direct.cir): inp/inn = vcm +- vid/2; the AUX2 port at the DUT's own VCM output (net vcmo) +- vx2/2; AUX1 is internal (the servo XOL closed around XDDA); Icmp/Icmn (dc 0 ac 0) as the plain decks, off} -600 -360 0 0 0.25 0.25 {}
C {amp_a.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -50 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -30 0 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} -150 -10 0 0 {name=l33 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -150 10 0 0 {name=l34 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 150 -50 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -30 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -10 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 10 0 1 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 30 0 1 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 150 50 0 1 {name=l40 sig_type=std_logic lab=vcmo}
C {capa.sym} 300 100 0 0 {name=CLp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 130 0 0 {name=l42 sig_type=std_logic lab=GND}
C {capa.sym} 400 100 0 0 {name=CLn value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 130 0 0 {name=l44 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -700 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}_mismatch
.lib cornerRES.lib res_CACE\{rc_corner\}_mismatch
.lib cornerCAP.lib cap_CACE\{rc_corner\}_mismatch
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* every node gets 1 Tohm to ground, as in the plain ngspice decks (block.yaml rshunt: the servo's
* mismatched samples find no operating point at ss/3.0 V without it)
.option rshunt=1e12
* initial guesses as the plain front end (blocks/amp_a/bench/direct.cir): outputs and AUX1 nets at VDD - 1 V
.nodeset v(outp)='CACE\{vdd\}-1.0' v(outn)='CACE\{vdd\}-1.0' v(x1.a1p)='CACE\{vdd\}-1.0' v(x1.a1n)='CACE\{vdd\}-1.0'
"}
C {code_shown.sym} 600 -450 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as blocks/amp_a/bench/mc.ctl: setseed, then per sample reset (re-draws the *_mismatch
* libraries of the DDA and the servo) and op at vid = 0 with the servo closed: the output
* offset the servo leaves (its own input offset plus the DDA's over the loop gain)
setseed CACE\{mc_seed\}
let nmc = CACE\{mc_samples\}
setplot const
let vout0 = vector(nmc)
let cme = vector(nmc)
let va1 = vector(nmc)
let k = 0
while k < nmc
  reset
  op
  let const.vout0[k] = v(outp)-v(outn)
  let const.cme[k] = (v(outp)+v(outn))/2 - v(vcmo)
  let const.va1[k] = v(x1.a1p)-v(x1.a1n)
  destroy all
  setplot const
  let k = k + 1
end
setplot const
let offset_mean = mean(vout0)
let offset_sigma = sqrt(mean((vout0-offset_mean)^2)*nmc/(nmc-1))
let offset_3s = abs(offset_mean)+3*offset_sigma
* information: the servo's output (AUX1 drive) and the CMFB error over the samples
let va1_mean = mean(va1)
let aux1_3s = abs(va1_mean)+3*sqrt(mean((va1-va1_mean)^2)*nmc/(nmc-1))
let cme_mean = mean(cme)
let cm_err_3s = abs(cme_mean)+3*sqrt(mean((cme-cme_mean)^2)*nmc/(nmc-1))
print offset_3s offset_mean offset_sigma aux1_3s cm_err_3s
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data offset_3s offset_mean offset_sigma aux1_3s cm_err_3s
set width=200
print vout0 va1 cme > CACE\{simpath\}/offset_samples.txt
.endc
"}
