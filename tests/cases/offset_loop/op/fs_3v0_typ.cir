* PAVO offset_loop bench=op corner=fs_3v0_typ (written by pavo.benches; regenerate, do not edit)
* expect: idd_ua vout_cm vout_diff cm_err_mv
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.param vdd=3 vcm=2.3 cload=3e-14
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* offset_loop front end, outputs free (the AUX1 gates of the DDA as the load): an ideal
* differential drive vid around vcmo, the stand-in of the DDA's output common mode and of its
* VCM pin (vdd - 1.0 V; the dda's VCM measured 1.98/2.30/2.61 V at ss 3.0/tt 3.3/ff 3.6 V).
* NB comes from a replica of dda_in's reference (the same kit devices: 8 rppd 0.5u x 48u from
* its own supply Vddr into an nmos diode 8u/2u), so it moves over corners as in amp_a and
* Idd is the block's own.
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
CLp outp 0 {cload}
CLn outn 0 {cload}
* differential current (into OUTP, out of OUTN: the integrating capacitance) and common-mode
* current (into both: the CM loop's cross-check), off unless a bench turns them on
Icp 0 outp dc 0 ac 0
Icn outn 0 dc 0 ac 0
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo PAVO idd_ua = $&idd_ua
let vout_cm = (v(outp)+v(outn))/2
let vout_diff = v(outp)-v(outn)
echo PAVO vout_cm = $&vout_cm
echo PAVO vout_diff = $&vout_diff
* the CMFB's error: output common mode against the VCM reference it is told to hold
let cm_err_mv = abs(vout_cm - v(vcmo))*1e3
echo PAVO cm_err_mv = $&cm_err_mv
.endc
.end
