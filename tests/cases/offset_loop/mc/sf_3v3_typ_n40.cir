* PAVO offset_loop bench=mc corner=sf_3v3_typ (written by pavo.benches; regenerate, do not edit)
* expect: offset_mv offset_mean_mv offset_sigma_mv mc_runs
.lib cornerMOShv.lib mos_sf_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include dut.spice
.param vdd=3.3 vcm=2.3 cload=3e-14
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* offset_loop front end, outputs held at vcmo by 0 V sources (Vop, Von): the short-circuit
* output current, i.e. the transconductance, its linear range and its offset. Drive, NB
* replica and vcmo as bench/direct.cir.
Vddr vddr 0 {vdd}
XRB1 vddr rb1 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB2 rb1 rb2 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB3 rb2 rb3 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB4 rb3 rb4 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB5 rb4 rb5 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB6 rb5 rb6 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB7 rb6 rb7 vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XRB8 rb7 nb vss rppd w=0.5e-6 l=48e-6 m=1 b=0
XMNB nb nb vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
Vcmo vcmo 0 {vdd-1.0}
Vid vid 0 0
Ep inp vcmo vid 0 0.5
En inn vcmo vid 0 -0.5
X1 vdd vss inp inn outp outn nb vcmo offset_loop
Vop outp vcmo 0
Von outn vcmo 0
.control
set num_threads=1
* Mismatch Monte Carlo on every device (the *_mismatch sections), outputs held: per sample
* the short-circuit current at vid = 0 and its slope from a 10 mV step; the input offset is
* the input that zeroes the current, -i0/gm. With the loop closed in amp_a the DDA's output
* settles at minus this offset.
setplot const
let n = 40
let vos = vector(n)
let i0 = vector(n)
let k = 0
* fixed seed, then reset before the first sample: every sample re-draws the mismatch
setseed 11
repeat 40
  reset
  alter vid dc=0
  op
  let i0[k] = (i(vop)-i(von))/2
  alter vid dc=10m
  op
  let vos[k] = -i0[k]*10m/((i(vop)-i(von))/2 - i0[k])
  let k = k + 1
end
let m = mean(vos)
let s = sqrt(mean((vos-m)^2)*n/(n-1))
let offset_mv = (abs(m) + 3*s)*1e3
let offset_mean_mv = m*1e3
let offset_sigma_mv = s*1e3
let mc_runs = k
echo PAVO offset_mv = $&offset_mv
echo PAVO offset_mean_mv = $&offset_mean_mv
echo PAVO offset_sigma_mv = $&offset_sigma_mv
echo PAVO mc_runs = $&mc_runs
.endc
.end
