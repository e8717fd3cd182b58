# front_a: CACE

No CACE bench yet: every front_a bench runs clkgen's body as a stand-in (bench/clk_held.sub, bench/clk_frame.sub), which a CACE testbench cannot put in, and the whole netlist with the real clkgen found no operating point (gmin and source stepping failed at tt, with and without nodesets on the sense nodes and the amplifier).

The tests of tests/test_cace.py are expected failures for this block until a CACE bench exists; the ledger's `cace` item lists them in `make unmet`.
