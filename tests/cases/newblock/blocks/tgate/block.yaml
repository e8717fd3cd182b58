# tgate: one CMOS transmission gate (sg13_hv_nmos 2u/0.45u, sg13_hv_pmos 4u/0.45u) between A
# and B, EN/ENB its complementary gates. The minimal block of a new kind for the flow's own
# test (tests/cases/newblock): no resistor, no Monte Carlo, a single-ended output, a
# transient bench read edge by edge. Adding it edits no shared module.
pins: [VDD, VSS, A, B, EN, ENB]
outputs: [B]             # single-ended: the shared op bench reads v(b)

# op: the shared measurement; ron, tran: this block's own (bench/<bench>.ctl). `static`
# holds the gate on (EN at vdd, ENB at 0) with A at vcm; `clocked` toggles it at 1 MHz.
benches: {op: static, ron: static, tran: clocked}
vcm: 1.4                 # A's level in the op and tran benches (dda_in's sense-node level)
cload: 100.0e-15         # on B: a sampling capacitor's order
resistors: {}            # none
cross: []                # none

# the transient kind (pavo.edges): figures read edge by edge from the bench's raw file
# (exponents carry their sign: PyYAML reads 1.0e9 as a string, 1.0e+9 as a number)
edges:
  tran:
    raw: tran.raw
    figures:
      period_ns: {measure: period, signal: v(en), level: 1.65, scale: 1.0e+9}
      # the charge drawn after EN's mid-rail fall, as its row defines it (1 ps before the crossing)
      qinj_fc: {measure: charge, signal: i(vs), at: v(en), level: 1.65, edge: fall, before: 1.0e-12, window: 200.0e-9, stat: maxabs, scale: 1.0e+15}
