* tgate front end `clocked` (tran): EN/ENB complementary ideal pulses, 1 MHz, 1 ns edges,
* 50 % at mid-rail (first edge at 0.25 us: on, then off at 0.75 us, ...); A held at vcm by
* the ideal source Vs, whose current i(vs) is the charge the switch draws at each edge;
* B into cload
Ven en 0 pulse(0 {vdd} 0.25u 1n 1n 0.499u 1u)
Venb enb 0 pulse({vdd} 0 0.25u 1n 1n 0.499u 1u)
Vs a vcm 0
X1 vdd vss a b en enb tgate
CL b 0 {cload}
