* PAVO offset_loop bench=ac corner=ff_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: f_int_khz a0_db c_int_pf
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.6 vcm=2.3 cload=3e-14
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
set filetype=ascii
* The integrator's response, outputs free: (OUTP-OUTN)/(INP-INN) = gm/(s C) above its
* low pole; the filter corner gm/(2 pi C) is where it crosses unity, a0 its DC gain.
alter @vid[acmag] = 1
ac dec 20 0.1 100meg
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(h)
let aph = 180/pi*cph(h)
meas ac a0_db find adb at=0.1
meas ac fu when adb=0 fall=1
let f_int_khz = fu/1e3
write ac.raw adb aph
* The integrating capacitance, measured: a differential current into OUTP and out of OUTN
* at 100 kHz (far above the integrator's low pole, far below its parasitic poles) gives
* v_d = i/(j w C): the floating cap_cmim pair plus the compensation caps and the load as
* the differential mode sees them.
alter @vid[acmag] = 0
alter @icp[acmag] = 1
alter @icn[acmag] = 1
ac lin 1 100k 100k
let c_int_pf = 1e12/(2*pi*100e3*mag(v(outp)-v(outn)))
echo PAVO f_int_khz = $&ac1.f_int_khz
echo PAVO a0_db = $&ac1.a0_db
echo PAVO c_int_pf = $&c_int_pf
.endc
.end
