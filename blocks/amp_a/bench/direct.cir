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
