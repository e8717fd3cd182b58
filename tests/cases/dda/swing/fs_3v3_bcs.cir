* PAVO dda bench=swing corner=fs_3v3_bcs (written by pavo.benches; regenerate, do not edit)
* expect: swing_v swing_pos_v swing_neg_v gain_dc
.lib cornerMOShv.lib mos_fs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.3 vcm=1.4 cload=3e-13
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
* static transfer of the whole DDA; the 1 % compression point is where Vout/(A0 Vin)
* falls to 0.99, A0 the slope at the origin
dc vid -60m 60m 0.5m
let vod = v(outp)-v(outn)
let sl = deriv(vod)
meas dc gain_dc find sl at=0
let ratio = vod/(vid*gain_dc + 1e-15)
meas dc vin_pos when ratio=0.99 cross=last
meas dc vin_neg when ratio=0.99 cross=1
meas dc swing_pos_v find vod at=vin_pos
meas dc swing_neg_v find vod at=vin_neg
let swing_v = min(swing_pos_v, -swing_neg_v)
write swing.raw vod ratio
echo PAVO swing_v = $&swing_v
echo PAVO swing_pos_v = $&swing_pos_v
echo PAVO swing_neg_v = $&swing_neg_v
echo PAVO gain_dc = $&gain_dc
.endc
.end
