* PAVO chop_demod bench=ron corner=sf_3v0_wcs (written by pavo.benches; regenerate, do not edit)
* expect: ron_kohm ron_mid_kohm ron_lo_kohm ron_hi_kohm
.lib cornerMOShv.lib mos_sf
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include dut.spice
.param vdd=3 vcm=2.28 cload=2e-13
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
* chop_demod front end for the on-resistance: D1 on, D2 off (the bench swaps them), the
* inputs held by sources at the DDA's output level (the bench steps it), a test current into
* each output (0 at the operating point)
Vip inp 0 {vcm}
Vin inn 0 {vcm}
Vd1 d1 0 {vdd}
Vd1b d1b 0 0
Vd2 d2 0 0
Vd2b d2b 0 {vdd}
X1 inp inn d1 d1b d2 d2b vdd vss outp outn chop_demod
Itp 0 outp 0
Itn 0 outn 0
.control
set num_threads=1
* On-resistance of the conducting gates: 1 uA into each output, the voltage it rises by, with
* the inputs at 1.8, 2.3 and 2.8 V (the DDA's output common mode is 1.97-2.6 V over the
* corners, amp_a vout_cm, and each output swings 0.2 V about it), in each phase
setplot const
let r = vector(12)
let v0 = vector(2)
let vdv = vector(2)
let k = 0
op
let vdv[0] = v(vdd)
foreach ph 1 2
  if $ph = 2
    let vddv = vdv[0]
    alter vd1 dc=0
    alter vd1b dc=$&vddv
    alter vd2 dc=$&vddv
    alter vd2b dc=0
  end
  foreach lv 1.8 2.3 2.8
    alter vip dc=$lv
    alter vin dc=$lv
    alter itp dc=0
    alter itn dc=0
    op
    let v0[0] = v(outp)
    let v0[1] = v(outn)
    alter itp dc=1u
    alter itn dc=1u
    op
    let r[k] = (v(outp)-v0[0])/1u/1e3
    let r[k+1] = (v(outn)-v0[1])/1u/1e3
    let k = k + 2
  end
end
* per level, the worst of the four gates: (phase 1 at 1.8, 2.3, 2.8; phase 2 the same)
let ron_lo_kohm = max(max(r[0], r[1]), max(r[6], r[7]))
let ron_mid_kohm = max(max(r[2], r[3]), max(r[8], r[9]))
let ron_hi_kohm = max(max(r[4], r[5]), max(r[10], r[11]))
let ron_kohm = max(ron_lo_kohm, max(ron_mid_kohm, ron_hi_kohm))
echo PAVO ron_kohm = $&ron_kohm
echo PAVO ron_lo_kohm = $&ron_lo_kohm
echo PAVO ron_mid_kohm = $&ron_mid_kohm
echo PAVO ron_hi_kohm = $&ron_hi_kohm
.endc
.end
