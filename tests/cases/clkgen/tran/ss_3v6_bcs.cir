* PAVO clkgen bench=tran corner=ss_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: idd_ua idd_frame_ua tran_done
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include dut.spice
.param vdd=3.6 vcm=1.65 cload=2e-14
* block.yaml rshunt: true: 1 Tohm from every node to ground
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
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
.control
set num_threads=1
set filetype=ascii
* The counter powers up from rest at count 0 (its dynamic nodes discharged), and the frame
* starts there: the first reset comes within the first microsecond, the second one 16 us
* later (16.63 to 16.88 us), and phase 1 resumes after it at 17.0 us: 17.2 us (69 input
* clocks) hold two resets, both interlocks, and one whole interval of 16 chopper clocks.
* The print step (and so the largest internal step) is 5 ns, a count: 17.2 us / 5 ns;
* edges get the simulator's own smaller steps. trtol=1 keeps the truncation estimate from
* collapsing the step on the PSP devices' fast edges ("timestep too small" at the clock
* nodes with the default 7).
option trtol=1
tran 5n 17.2u
* the supply current: averaged over two chopper periods (1 to 3 us: no reset in them, the
* counter starts from the operating point), the figure CACE's bench measures too; and over
* one whole frame (16 chopper clocks, one reset in it), the reset's share included
meas tran iavg avg i(vdd) from=1u to=3u
let idd_ua = -iavg*1e6
echo PAVO idd_ua = $&idd_ua
meas tran iframe avg i(vdd) from=0.75u to=16.75u
let idd_frame_ua = -iframe*1e6
echo PAVO idd_frame_ua = $&idd_frame_ua
* every output as a fraction of VDD: one set of levels (10, 50, 90 %) at every supply
let n_clk = v(clk)/v(vdd)
let n_p1 = v(p1)/v(vdd)
let n_p1b = v(p1b)/v(vdd)
let n_p2 = v(p2)/v(vdd)
let n_p2b = v(p2b)/v(vdd)
let n_d1 = v(d1)/v(vdd)
let n_d1b = v(d1b)/v(vdd)
let n_d2 = v(d2)/v(vdd)
let n_d2b = v(d2b)/v(vdd)
let n_rst = v(rst)/v(vdd)
let n_rstb = v(rstb)/v(vdd)
write tran.raw n_clk n_p1 n_p1b n_p2 n_p2b n_d1 n_d1b n_d2 n_d2b n_rst n_rstb
echo PAVO tran_done = 1
.endc
.end
