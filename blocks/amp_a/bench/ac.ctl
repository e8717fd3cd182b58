* expect: gain_db gain_max_db hp_khz bw_mhz k2_db
.control
set num_threads=1
set filetype=ascii
* The closed-loop response INP/INN to OUTP/OUTN: a band-pass, the servo's high-pass below
* and the DDA's poles above. gain_db at the 1 MHz chopping frequency; both -3 dB corners
* are taken from the response's own maximum.
alter @vid[acmag] = 1
ac dec 40 10 1g
let vo = v(outp)-v(outn)
let adb = db(vo/(v(inp)-v(inn)))
let aph = 180/pi*cph(vo/(v(inp)-v(inn)))
meas ac gain_db find adb at=1e6
meas ac gain_max_db max adb
let g3 = gain_max_db - 3
meas ac hp when adb=g3 rise=1
meas ac bw when adb=g3 fall=last
let hp_khz = hp/1e3
let bw_mhz = bw/1e6
write ac.raw adb aph
* the AUX2 port (sensor-offset injection) against the input port at 1 MHz, as the dda's k2
alter @vid[acmag] = 0
alter @vx2[acmag] = 1
ac lin 1 1e6 1e6
let k2_db = db((v(outp)-v(outn))/(v(a2p)-v(a2n))) - ac1.gain_db
echo PAVO gain_db = $&ac1.gain_db
echo PAVO gain_max_db = $&ac1.gain_max_db
echo PAVO hp_khz = $&ac1.hp_khz
echo PAVO bw_mhz = $&ac1.bw_mhz
echo PAVO k2_db = $&k2_db
.endc
