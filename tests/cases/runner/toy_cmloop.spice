* A common-mode loop of known gain in the dda's pin frame, for the loop-gain bench's own test
* (tests/test_loopgain.py): CS is the outputs' centre tap, XMC1 (gate = CS) a transconductor
* gm1 into Rx || Cx, which drives gm2 into each output (Ro || Co, plus the bench's CL):
*   T(f) = gm1 Rx / (1 + j f/px) * gm2 Ro / (1 + j f/po)
* gm1 Rx = 10, gm2 Ro = 10, px = 1/(2 pi Rx Cx), po = 1/(2 pi Ro (Co + CL)).
.subckt toy_gm d g s b
G1 d s g s 1m
* a gate's capacitance: Tian's current injection divides by the current the gate side takes
* (with a bare controlled source it is exactly 0; the global rshunt once gave it 1 Tohm)
Cg g s 1f
.ends toy_gm
.subckt dda VDD VSS INP INN OUTP OUTN A1P A1N A2P A2N NB VCM
Vref VCM 0 1.5
Ro1 OUTP VCM 100k
Co1 OUTP 0 1.3p
Ro2 OUTN VCM 100k
Co2 OUTN 0 1.3p
R1 OUTP CS 10k
R2 OUTN CS 10k
XMC1 X CS VCM 0 toy_gm
Rx X 0 10k
Cx X 0 133f
G2 VCM OUTP X 0 100u
G3 VCM OUTN X 0 100u
Rnb NB 0 1k
.ends dda
