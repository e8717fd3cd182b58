* chop_demod front end: the DDA's outputs as a first-order source, the demodulator, the VGA's
* input. The DDA: an ideal differential source vid (dc 0; ac 1 for the bandwidth) around its
* output common mode {vcm} (amp_a at tt), through its output resistance, 67 kohm: amp_a's
* worst extracted bandwidth, 7.87 MHz, into the 300 fF per output its bandwidth row is held
* into ("demodulator + VGA input"), all of its pole put on that load. Here the VGA's
* {cload} and the demodulator itself make the load. Phases as clkgen gives them: 1 MHz, 1 ns edges, 6 ns between one
* phase's mid-rail fall and the other's rise: D1 high from the start, falls at 499.5 ns, D2
* rises at 505.5 ns and falls at 999.5 ns, D1 rises again at 1005.5 ns.
Vid vid 0 dc 0 ac 1
Esp sp vcm vid 0 0.5
Esn sn vcm vid 0 -0.5
Rsp sp inp 67k
Rsn sn inn 67k
Vd1 d1 0 pulse({vdd} 0 499n 1n 1n 505n 1u)
Vd1b d1b 0 pulse(0 {vdd} 499n 1n 1n 505n 1u)
Vd2 d2 0 pulse(0 {vdd} 505n 1n 1n 493n 1u)
Vd2b d2b 0 pulse({vdd} 0 505n 1n 1n 493n 1u)
X1 inp inn d1 d1b d2 d2b vdd vss outp outn chop_demod
CLp outp 0 {cload}
CLn outn 0 {cload}
