* expect: ron_kohm ron_mid_kohm ron_lo_kohm ron_hi_kohm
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
