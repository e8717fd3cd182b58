# spec rows of the minimal block tgate (tests/cases/newblock/blocks/tgate): a test puts them
# under `blocks:` of a copy of spec/spec.yaml (PAVO_SPEC) to run the block through the flow.
tgate:
  description: "one CMOS transmission gate (sg13_hv_nmos 2u/0.45u, sg13_hv_pmos 4u/0.45u) between A and B, EN/ENB complementary: the flow's minimal block of a new kind"
  rows:
    - {id: idd, kind: binding, quantity: "supply current, gate on, A at vcm, B unloaded at DC", unit: uA, max: 1.0,
       bench: op, figure: idd_ua, brief: "<= 400 uA for the chain",
       reason: "a switch draws no static current: the figure is junction leakage and the bench's 1 Tohm shunts (pA); 1 uA catches a gate or well shorted to a rail"}
    - {id: ron, kind: binding, quantity: "on-resistance, worst over an input level from 0.2 V to VDD - 0.2 V, 10 uA drawn from B", unit: ohm, max: 5000.0,
       bench: ron, figure: ron_ohm, brief: "a chopper switch (no figure)",
       reason: "5 kOhm into the 100 fF load is a 0.5 ns time constant: B settles to 0.01 % within 5 ns, 1 % of the 500 ns half period at 1 MHz; the limit sits 1.6x over the clean worst corner (ss/3.0 V, 3.2 kOhm) and under the devices at a quarter width (8.2 kOhm at tt)"}
    - {id: period, kind: binding, quantity: "EN period from its mid-rail rises (edge reader)", unit: ns, min: 999.0, max: 1001.0,
       bench: tran, figure: period_ns, brief: "1 MHz chopping",
       reason: "the bench's 1 MHz clock read back through the raw file: +-1 ns (0.1 %) holds the edge reader and the transient's time base, not the circuit"}
    - {id: qinj, kind: binding, quantity: "charge drawn from A's source in 200 ns after EN falls (largest over eight edges)", unit: fC, max: 0.5,
       bench: tran, figure: qinj_fc, brief: "residual offset <= 200 uV after chopping",
       reason: "the pmos cancels most of the nmos channel charge: 0.5 fC is 4x the clean worst corner (0.12 fC) and under half of what the nmos alone injects (1.2 fC at tt), so a gate that lost its complementary half fails"}
    - {id: area, kind: report, quantity: layout area (bounding box), unit: um2,
       bench: layout, figure: area_um2, brief: "<= 0.08 mm2 for front end + VGA + filter cap",
       reason: "reported: one switch of the chopper"}
