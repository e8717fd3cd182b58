* chop_demod front end for the clock pins' admittance (bench/cgac.ctl): the DDA model of
* bench/driven.cir at rest (its outputs at {vcm} through 67 kohm), the VGA's {cload} on each
* output, and each phase pin from a DC source with an ac term that the bench sets (every
* phase off at the operating point).
Vid vid 0 dc 0
Esp sp vcm vid 0 0.5
Esn sn vcm vid 0 -0.5
Rsp sp inp 67k
Rsn sn inn 67k
Vd1 d1 0 dc 0 ac 0
Vd1b d1b 0 dc {vdd} ac 0
Vd2 d2 0 dc 0 ac 0
Vd2b d2b 0 dc {vdd} ac 0
X1 inp inn d1 d1b d2 d2b vdd vss outp outn chop_demod
CLp outp 0 {cload}
CLn outn 0 {cload}
