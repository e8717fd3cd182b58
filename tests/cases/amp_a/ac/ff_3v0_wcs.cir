* PAVO amp_a bench=ac corner=ff_3v0_wcs (written by pavo.benches; regenerate, do not edit)
* expect: gain_db gain_max_db hp_khz bw_mhz k2_db
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3 vcm=1.4 cload=3e-13
* block.yaml rshunt: true: 1 Tohm from every node to ground
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* amp_a front end: ideal differential drive vid around Vcm at stage 1's inputs (op, ac,
* offset, loop gain); the AUX2 port at the amplifier's own VCM output plus an ideal
* differential source vx2 (the AC sensor-offset injection's port), AUX1 is internal
Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
Vx2 vx2 0 0
Ea2p a2p vcmo vx2 0 0.5
Ea2n a2n vcmo vx2 0 -0.5
X1 vdd vss inp inn outp outn a2p a2n nb vcmo amp_a
CLp outp 0 {cload}
CLn outn 0 {cload}
* common-mode current injection (a CM loop's cross-check), off unless a bench turns it on
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
* initial guesses for the DC solution: the outputs and the servo's AUX1 nets at about the
* DDA's VCM (VDD - 1 V). From ngspice's zero start a mismatched sample at ss/3.0 V was seen
* to fail gmin and source stepping and fall back to a transient op, whose answer the
* servo's slow integrator left up to 1.4 mV off (the runner refuses it); with these the
* Newton solve converges at every sample and corner
.nodeset v(outp)={vdd-1.0} v(outn)={vdd-1.0} v(x1.a1p)={vdd-1.0} v(x1.a1n)={vdd-1.0}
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
.end
