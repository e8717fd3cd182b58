* clkgen front end: the 4 MHz input clock from an ideal pulse source (1 ns edges, 50 %)
* through 1 kohm into 1 pF, the pad and wire that bring it (a 1 ns time constant). An ideal
* edge onto the input inverter's gate, or one through 200 ohm alone, made the simulator's
* step collapse at some corners ("timestep too small" at CLK and at the inverter's output,
* 0.3 ns into an edge); the rounded edge runs at every corner. Every output loaded by
* {cload}: the gate capacitance of the switches it drives (spec: loads)
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Rclk clks clk 1k
Cclk clk 0 1p
X1 vdd vss clk p1 p1b p2 p2b d1 d1b d2 d2b rst rstb clkgen
CLp1 p1 0 {cload}
CLp1b p1b 0 {cload}
CLp2 p2 0 {cload}
CLp2b p2b 0 {cload}
CLd1 d1 0 {cload}
CLd1b d1b 0 {cload}
CLd2 d2 0 {cload}
CLd2b d2b 0 {cload}
CLr rst 0 {cload}
CLrb rstb 0 {cload}
