* expect: f_int_khz a0_db c_int_pf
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
