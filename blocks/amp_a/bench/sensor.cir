* amp_a front end: stage 1's inputs driven by the MEMS sensor model (ports VM VMN SP SN),
* each sense node biased by a noisy 1 Gohm to Vcm (the reset's stand-in, as dda's bench);
* the AUX2 port at the amplifier's own VCM output, undriven; the offset loop closed inside
Vm vm 0 dc 0 ac 1
Emn vmn 0 vm 0 -1
Xs vm vmn inp inn mems_sensor
Rbp inp vcm 1e9
Rbn inn vcm 1e9
Ea2p a2p vcmo 0 0 0
Ea2n a2n vcmo 0 0 0
X1 vdd vss inp inn outp outn a2p a2n nb vcmo amp_a
CLp outp 0 {cload}
CLn outn 0 {cload}
