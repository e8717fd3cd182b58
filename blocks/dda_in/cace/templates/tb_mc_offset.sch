v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dda_in CACE bench: input offset, fixed-seed mismatch Monte Carlo (|mean|+3 sigma)} -560 -560 0 0 0.4 0.4 {}
C {vsource.sym} -500 -450 0 0 {name=Vdd value="CACE\{vdd\}" m=1 savecurrent=false}
C {lab_pin.sym} -500 -480 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -420 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -450 0 0 {name=Vss value="0" m=1 savecurrent=false}
C {lab_pin.sym} -400 -480 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -420 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -450 0 0 {name=Vcm value="CACE\{vcm\}" m=1 savecurrent=false}
C {lab_pin.sym} -300 -480 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -300 -420 0 0 {name=l6 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -450 0 0 {name=Vid value="0" m=1 savecurrent=false}
C {lab_pin.sym} -200 -480 0 0 {name=l7 sig_type=std_logic lab=vid}
C {lab_pin.sym} -200 -420 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vcvs.sym} -60 -250 0 0 {name=Ep value="0.5"}
C {lab_pin.sym} -60 -280 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 -220 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -100 -270 0 0 {name=l11 sig_type=std_logic lab=vid}
C {lab_pin.sym} -100 -230 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vcvs.sym} 60 -250 0 0 {name=En value="-0.5"}
C {lab_pin.sym} 60 -280 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 60 -220 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -270 0 0 {name=l15 sig_type=std_logic lab=vid}
C {lab_pin.sym} 20 -230 0 0 {name=l16 sig_type=std_logic lab=GND}
T {inputs both at vcm; vid = differential drive (0, then 1 mV) for the per-sample gain, as the plain mc deck} -600 -330 0 0 0.25 0.25 {}
C {dda_in.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 150 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -10 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 -30 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} -150 -10 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 10 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 30 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 150 50 0 1 {name=lnb sig_type=std_logic lab=nb}
C {capa.sym} 300 60 0 0 {name=Clp value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 300 30 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 90 0 0 {name=l24 sig_type=std_logic lab=GND}
C {capa.sym} 400 60 0 0 {name=Cln value="CACE\{cload\}" m=1 savecurrent=false}
C {lab_pin.sym} 400 30 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 90 0 0 {name=l26 sig_type=std_logic lab=GND}
C {code_shown.sym} 600 -500 0 0 {name=MODELS only_toplevel=false value=".lib cornerMOShv.lib mos_CACE\{corner\}_mismatch
.lib cornerRES.lib res_CACE\{rc_corner\}_mismatch
.lib cornerCAP.lib cap_CACE\{rc_corner\}_mismatch
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
C {code_shown.sym} 600 -250 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
set wr_singlescale
* as the plain mc deck (pavo/benches.py): setseed, then per sample reset (re-draws the
* mismatch), op at Vid = 0 and at 1 mV; offset = Vout(0)/((Vout(1 mV)-Vout(0))/1 mV)
setseed CACE\{mc_seed\}
let nmc = CACE\{mc_samples\}
setplot const
let vout0 = vector(nmc)
let vout1 = vector(nmc)
let k = 0
while k < nmc
  reset
  alter Vid dc=0
  op
  let const.vout0[k] = v(outp)-v(outn)
  alter Vid dc=1m
  op
  let const.vout1[k] = v(outp)-v(outn)
  destroy all
  setplot const
  let k = k + 1
end
setplot const
let offs = vout0/((vout1-vout0)/1m)
let offset_mean = mean(offs)
let offset_sigma = sqrt(mean((offs-offset_mean)^2)*nmc/(nmc-1))
let offset_3s = abs(offset_mean)+3*offset_sigma
let offset_maxabs = vecmax(abs(offs))
print offset_mean offset_sigma offset_3s offset_maxabs
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data offset_3s offset_mean offset_sigma offset_maxabs
set width=200
print vout0 vout1 offs > CACE\{simpath\}/offset_samples.txt
.endc
"}
