* PAVO clkgen bench=edges corner=ff_3v6_bcs (written by pavo.benches; regenerate, do not edit)
* expect: edges_done
.lib cornerMOShv.lib mos_ff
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
* The outputs' edges resolved: a 0.1-0.2 ns edge needs its samples about 20 ps apart, which
* over the whole 17.2 us transient (bench/tran.ctl) would be 860k steps. Every output switches
* 2 to 7.6 ns after an edge of the 4 MHz input clock (its 1 ns RC, the counter, the decode,
* the non-overlap loop and the drivers): this source, alone on its 1 kohm, puts a breakpoint
* every 20 ps over 2.0-7.6 ns after each input-clock edge (one 125 ns half clock, repeated:
* r=0), so the simulator steps there at 20 ps at most and freely in between. The edges of
* block.yaml's edges.edges demand 4 samples inside every 10-90 % transition.
Vbrk brk 0 pwl(0 0 2000p 1 2020p 0 2040p 1 2060p 0 2080p 1 2100p 0 2120p 1 2140p 0 2160p 1 2180p 0 
+ 2200p 1 2220p 0 2240p 1 2260p 0 2280p 1 2300p 0 2320p 1 2340p 0 2360p 1 2380p 0 2400p 1 2420p 0 
+ 2440p 1 2460p 0 2480p 1 2500p 0 2520p 1 2540p 0 2560p 1 2580p 0 2600p 1 2620p 0 2640p 1 2660p 0 
+ 2680p 1 2700p 0 2720p 1 2740p 0 2760p 1 2780p 0 2800p 1 2820p 0 2840p 1 2860p 0 2880p 1 2900p 0 
+ 2920p 1 2940p 0 2960p 1 2980p 0 3000p 1 3020p 0 3040p 1 3060p 0 3080p 1 3100p 0 3120p 1 3140p 0 
+ 3160p 1 3180p 0 3200p 1 3220p 0 3240p 1 3260p 0 3280p 1 3300p 0 3320p 1 3340p 0 3360p 1 3380p 0 
+ 3400p 1 3420p 0 3440p 1 3460p 0 3480p 1 3500p 0 3520p 1 3540p 0 3560p 1 3580p 0 3600p 1 3620p 0 
+ 3640p 1 3660p 0 3680p 1 3700p 0 3720p 1 3740p 0 3760p 1 3780p 0 3800p 1 3820p 0 3840p 1 3860p 0 
+ 3880p 1 3900p 0 3920p 1 3940p 0 3960p 1 3980p 0 4000p 1 4020p 0 4040p 1 4060p 0 4080p 1 4100p 0 
+ 4120p 1 4140p 0 4160p 1 4180p 0 4200p 1 4220p 0 4240p 1 4260p 0 4280p 1 4300p 0 4320p 1 4340p 0 
+ 4360p 1 4380p 0 4400p 1 4420p 0 4440p 1 4460p 0 4480p 1 4500p 0 4520p 1 4540p 0 4560p 1 4580p 0 
+ 4600p 1 4620p 0 4640p 1 4660p 0 4680p 1 4700p 0 4720p 1 4740p 0 4760p 1 4780p 0 4800p 1 4820p 0 
+ 4840p 1 4860p 0 4880p 1 4900p 0 4920p 1 4940p 0 4960p 1 4980p 0 5000p 1 5020p 0 5040p 1 5060p 0 
+ 5080p 1 5100p 0 5120p 1 5140p 0 5160p 1 5180p 0 5200p 1 5220p 0 5240p 1 5260p 0 5280p 1 5300p 0 
+ 5320p 1 5340p 0 5360p 1 5380p 0 5400p 1 5420p 0 5440p 1 5460p 0 5480p 1 5500p 0 5520p 1 5540p 0 
+ 5560p 1 5580p 0 5600p 1 5620p 0 5640p 1 5660p 0 5680p 1 5700p 0 5720p 1 5740p 0 5760p 1 5780p 0 
+ 5800p 1 5820p 0 5840p 1 5860p 0 5880p 1 5900p 0 5920p 1 5940p 0 5960p 1 5980p 0 6000p 1 6020p 0 
+ 6040p 1 6060p 0 6080p 1 6100p 0 6120p 1 6140p 0 6160p 1 6180p 0 6200p 1 6220p 0 6240p 1 6260p 0 
+ 6280p 1 6300p 0 6320p 1 6340p 0 6360p 1 6380p 0 6400p 1 6420p 0 6440p 1 6460p 0 6480p 1 6500p 0 
+ 6520p 1 6540p 0 6560p 1 6580p 0 6600p 1 6620p 0 6640p 1 6660p 0 6680p 1 6700p 0 6720p 1 6740p 0 
+ 6760p 1 6780p 0 6800p 1 6820p 0 6840p 1 6860p 0 6880p 1 6900p 0 6920p 1 6940p 0 6960p 1 6980p 0 
+ 7000p 1 7020p 0 7040p 1 7060p 0 7080p 1 7100p 0 7120p 1 7140p 0 7160p 1 7180p 0 7200p 1 7220p 0 
+ 7240p 1 7260p 0 7280p 1 7300p 0 7320p 1 7340p 0 7360p 1 7380p 0 7400p 1 7420p 0 7440p 1 7460p 0 
+ 7480p 1 7500p 0 7520p 1 7540p 0 7560p 1 7580p 0 7600p 1 125n 0) r=0
Rbrk brk 0 1k
.control
set num_threads=1
set filetype=ascii
* from rest (count 0) to 2.6 us: every output rises and falls in it (the reset at 0.63-0.88 us,
* P2 and D2 at 1.5-2.0 us, D1, blanked after the reset, at 2.0-2.5 us); the print step (the
* largest step) 5 ns
option trtol=1
tran 5n 2.6u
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
write edges.raw n_p1 n_p1b n_p2 n_p2b n_d1 n_d1b n_d2 n_d2b n_rst n_rstb
echo PAVO edges_done = 1
.endc
.end
