* runner test of the edge kind (pavo.edges, tests/test_edges.py): PWL sources of known
* edges into resistors; the transient writes an ascii raw file the edge kind reads.
* clk: rises at 0.5 us + k us (k = 0..8), 2 ns rise, 6 ns fall (mid-level), high 300 ns;
* half = clk / 2 through the DUT divider.
* p1/p2: two phases, p1 high 0.1..0.58 us + k us, p2 high 0.588..1.088 us + k us: 8 ns
* from p1 falling to p2 rising, 12 ns from p2 falling to p1 rising.
* en: high 1.2..1.5 us + 2k us; after each fall a triangle on q, 10..30 ns after the fall,
* peaks 1, 2, 0.5, 1.5 V into 1 kohm: 10, 20, 5, 15 pC through vs (negative: i(vs) flows
* into the source's + terminal).
* expect: done
.include dut.spice
Vclk clk 0 PWL(0 0 4.990000e-7 0 5.010000e-7 3.3 7.970000e-7 3.3
+ 8.030000e-7 0 1.499000e-6 0 1.501000e-6 3.3 1.797000e-6 3.3
+ 1.803000e-6 0 2.499000e-6 0 2.501000e-6 3.3 2.797000e-6 3.3
+ 2.803000e-6 0 3.499000e-6 0 3.501000e-6 3.3 3.797000e-6 3.3
+ 3.803000e-6 0 4.499000e-6 0 4.501000e-6 3.3 4.797000e-6 3.3
+ 4.803000e-6 0 5.499000e-6 0 5.501000e-6 3.3 5.797000e-6 3.3
+ 5.803000e-6 0 6.499000e-6 0 6.501000e-6 3.3 6.797000e-6 3.3
+ 6.803000e-6 0 7.499000e-6 0 7.501000e-6 3.3 7.797000e-6 3.3
+ 7.803000e-6 0 8.499000e-6 0 8.501000e-6 3.3 8.797000e-6 3.3
+ 8.803000e-6 0)
Rclk clk 0 10k
X1 clk half divider
Vp1 p1 0 PWL(0 0 9.900000e-8 0 1.010000e-7 3.3 5.790000e-7 3.3
+ 5.810000e-7 0 1.099000e-6 0 1.101000e-6 3.3 1.579000e-6 3.3
+ 1.581000e-6 0 2.099000e-6 0 2.101000e-6 3.3 2.579000e-6 3.3
+ 2.581000e-6 0 3.099000e-6 0 3.101000e-6 3.3 3.579000e-6 3.3
+ 3.581000e-6 0 4.099000e-6 0 4.101000e-6 3.3 4.579000e-6 3.3
+ 4.581000e-6 0 5.099000e-6 0 5.101000e-6 3.3 5.579000e-6 3.3
+ 5.581000e-6 0 6.099000e-6 0 6.101000e-6 3.3 6.579000e-6 3.3
+ 6.581000e-6 0 7.099000e-6 0 7.101000e-6 3.3 7.579000e-6 3.3
+ 7.581000e-6 0 8.099000e-6 0 8.101000e-6 3.3 8.579000e-6 3.3
+ 8.581000e-6 0)
Rp1 p1 0 10k
Vp2 p2 0 PWL(0 0 5.870000e-7 0 5.890000e-7 3.3 1.087000e-6 3.3
+ 1.089000e-6 0 1.587000e-6 0 1.589000e-6 3.3 2.087000e-6 3.3
+ 2.089000e-6 0 2.587000e-6 0 2.589000e-6 3.3 3.087000e-6 3.3
+ 3.089000e-6 0 3.587000e-6 0 3.589000e-6 3.3 4.087000e-6 3.3
+ 4.089000e-6 0 4.587000e-6 0 4.589000e-6 3.3 5.087000e-6 3.3
+ 5.089000e-6 0 5.587000e-6 0 5.589000e-6 3.3 6.087000e-6 3.3
+ 6.089000e-6 0 6.587000e-6 0 6.589000e-6 3.3 7.087000e-6 3.3
+ 7.089000e-6 0 7.587000e-6 0 7.589000e-6 3.3 8.087000e-6 3.3
+ 8.089000e-6 0 8.587000e-6 0 8.589000e-6 3.3 9.087000e-6 3.3
+ 9.089000e-6 0)
Rp2 p2 0 10k
Ven en 0 PWL(0 0 1.199000e-6 0 1.201000e-6 3.3 1.499000e-6 3.3
+ 1.501000e-6 0 3.199000e-6 0 3.201000e-6 3.3 3.499000e-6 3.3
+ 3.501000e-6 0 5.199000e-6 0 5.201000e-6 3.3 5.499000e-6 3.3
+ 5.501000e-6 0 7.199000e-6 0 7.201000e-6 3.3 7.499000e-6 3.3
+ 7.501000e-6 0)
Ren en 0 10k
Vs q 0 PWL(0 0 1.510000e-6 0 1.520000e-6 1.000000e+00 1.530000e-6 0
+ 3.510000e-6 0 3.520000e-6 2.000000e+00 3.530000e-6 0 5.510000e-6 0
+ 5.520000e-6 5.000000e-1 5.530000e-6 0 7.510000e-6 0 7.520000e-6 1.500000e+00
+ 7.530000e-6 0)
Rq q 0 1k
.control
tran 1n 10u
set filetype=ascii
write tran.raw v(clk) v(half) v(p1) v(p2) v(en) i(vs)
echo PAVO done = 1
.endc
.end
