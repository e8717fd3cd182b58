* expect: psrr_1m_db psrr_10k_db cmrr_1m_db cmrr_10k_db
.control
set num_threads=1
* Supply and common-mode rejection, the stretch rows, held (bench/held.cir: every switch in
* one state), at the chopping frequency (1 MHz: what the chopper sees) and at baseband
* (10 kHz): the gain from v_oc (k_oc Vm, k_oc = {k_oc}) to DP-DN over the gain from VDD,
* and over the gain from a common mode of both drive electrodes (VH and VL together), to
* the same differential output. The schematic is symmetric: its differential output sees
* neither, and the ratios are as large as the arithmetic allows; the extracted netlist's
* asymmetry, and mismatch, set them.
ac dec 10 1k 10meg
let hs = mag(v(x1.dp)-v(x1.dn))/{k_oc}
alter @vm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1k 10meg
let hp = mag(v(x1.dp)-v(x1.dn))
alter @vdd[acmag] = 0
alter @vcmi[acmag] = 1
ac dec 10 1k 10meg
let hc = mag(v(x1.dp)-v(x1.dn))
* dec 10 from 1 kHz: points 10 and 30 are 10 kHz and 1 MHz; a floor of 1e-15 V/V keeps
* an exactly symmetric circuit's zero finite (300 dB)
let psrr_10k_db = db(ac1.hs[10]/(ac2.hp[10] + 1e-15))
let psrr_1m_db = db(ac1.hs[30]/(ac2.hp[30] + 1e-15))
let cmrr_10k_db = db(ac1.hs[10]/(hc[10] + 1e-15))
let cmrr_1m_db = db(ac1.hs[30]/(hc[30] + 1e-15))
echo PAVO psrr_1m_db = $&psrr_1m_db
echo PAVO psrr_10k_db = $&psrr_10k_db
echo PAVO cmrr_1m_db = $&cmrr_1m_db
echo PAVO cmrr_10k_db = $&cmrr_10k_db
.endc
