* PAVO dda bench=ac corner=ff_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: gain_db gain_lf_db bw_mhz k1_db k2_db aux1_range_v
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.6 vcm=1.4 cload=3e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* dda front end: ideal differential drive vid around Vcm at stage 1's inputs (op, ac, offset,
* swing, loop gain); the aux ports sit at the DDA's own VCM output (the level the offset loop's
* level shifter will give them) plus ideal differential sources vx1 (AUX1) and vx2 (AUX2)
Vid vid 0 0
Ep inp vcm vid 0 0.5
En inn vcm vid 0 -0.5
Vx1 vx1 0 0
Vx2 vx2 0 0
Ea1p a1p vcmo vx1 0 0.5
Ea1n a1n vcmo vx1 0 -0.5
Ea2p a2p vcmo vx2 0 0.5
Ea2n a2n vcmo vx2 0 -0.5
X1 vdd vss inp inn outp outn a1p a1n a2p a2n nb vcmo dda
CLp outp 0 {cload}
CLn outn 0 {cload}
* common-mode current injection (cmloop bench's cross-check), off elsewhere
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0
.control
set num_threads=1
set filetype=ascii
* main port: vid drives INP/INN differentially
alter @vid[acmag] = 1
ac dec 40 1k 1g
let vo = v(outp)-v(outn)
let adb = db(vo/(v(inp)-v(inn)))
let aph = 180/pi*cph(vo/(v(inp)-v(inn)))
meas ac gain_db find adb at=1e6
meas ac gain_lf_db find adb at=10e3
let g3 = gain_lf_db - 3
meas ac bw when adb=g3 fall=1
let bw_mhz = bw/1e6
write ac.raw adb aph
* aux ports, each against the DDA input port INP/INN at 1 MHz: out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]
alter @vid[acmag] = 0
alter @vx1[acmag] = 1
ac lin 1 1e6 1e6
let k1_db = db((v(outp)-v(outn))/(v(a1p)-v(a1n))) - ac1.gain_db
alter @vx1[acmag] = 0
alter @vx2[acmag] = 1
ac lin 1 1e6 1e6
let k2_db = db((v(outp)-v(outn))/(v(a2p)-v(a2n))) - ac1.gain_db
* AUX1's reach: the output shift with AUX1 driven far past the aux pair's range (+-1 V
* differential); the pair's tail current times the load sets it, and the offset servo can
* cancel no more DDA output offset than this
alter @vx2[acmag] = 0
dc vx1 -1 1 0.05
let vod = v(outp)-v(outn)
let aux1_range_v = min(vod[length(vod)-1], -vod[0])
echo PAVO gain_db = $&ac1.gain_db
echo PAVO gain_lf_db = $&ac1.gain_lf_db
echo PAVO bw_mhz = $&ac1.bw_mhz
echo PAVO k1_db = $&ac2.k1_db
echo PAVO k2_db = $&ac3.k2_db
echo PAVO aux1_range_v = $&aux1_range_v
.endc
.end
