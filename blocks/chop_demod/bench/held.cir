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
