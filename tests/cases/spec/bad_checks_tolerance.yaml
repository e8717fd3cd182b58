# planted fault for tests/test_spec.py: a cross-check tolerance given as text
# PAVO specification: the one place where limits live.
#
# Every row carries the brief's own figure (`brief`) beside the limit PAVO
# holds, and a one-line engineering reason. A limit may be revised once, by a
# factor of 2 at most (6 dB, 10 degrees), with `revised: {from: <old>, reason: ...}`;
# the check prints the brief's figure next to it either way.
#
# Row fields: id, kind (binding|stretch), quantity, unit, min and/or max,
# brief, reason, and for block rows bench + figure (the measurement that holds it).

# One noise reference for every topology, so that rivals are compared alike:
# input-referred noise = output noise density / |dVout/dv_oc|, where
# v_oc = 4 dC Vm / (2 C0 + Cp) is the sensor's open-circuit differential
# voltage (the brief's Vsense with no amplifier load, both halves): a noise
# source in series with the unloaded sensor. The amplifier's input capacitance
# then costs noise as it costs signal, and a switched-capacitor front end,
# which has no sense node, is measured the same way. Benches also print the
# capacitance resolution (zF/rtHz at the bench's Vm) and the old sense-node
# figure (output noise / gain from the gate node) as information only: Miller
# feedback lowers the latter, so it never holds a limit.
noise_reference: sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp)

supply:
  vdd_nominal: 3.3
  vdd_tolerance: 0.10          # brief: 3.3 V +-10 %

# The brief's system table. No block measures these yet: they stand in the
# unmet list as "not measured" until the system benches exist.
system:
  - {id: gain_40db, kind: binding, quantity: gain at 40 dB setting, unit: dB, min: 38.5, max: 41.5,
     brief: "40 +-1.5 dB", reason: "the brief's binding row"}
  - {id: noise_1mhz, kind: binding, quantity: input-referred noise at 1 MHz chopping with 20 fF sensor, unit: nV/rtHz, max: 60,
     brief: "<= 60 nV/rtHz", reason: "the brief's binding row"}
  - {id: offset_mc40, kind: binding, quantity: residual offset |mean|+3 sigma over 40 fixed-seed MC runs, unit: uV, max: 200,
     brief: "<= 200 uV", reason: "the brief's binding row"}
  - {id: bw_unchopped, kind: binding, quantity: unchopped -3 dB bandwidth, unit: MHz, min: 3,
     brief: ">= 3 MHz", reason: "the brief's binding row"}
  - {id: idd_total, kind: binding, quantity: supply current, unit: uA, max: 400,
     brief: "<= 400 uA", reason: "the brief's binding row"}
  - {id: area_total, kind: binding, quantity: area of front end + VGA + filter capacitor, unit: mm2, max: 0.08,
     brief: "<= 0.08 mm2", reason: "the brief's binding row"}
  - {id: sensor_offset_atten, kind: stretch, quantity: sensor-offset attenuation, unit: dB, min: 26,
     brief: "> 26 dB", reason: "the brief's stretch row"}
  - {id: psrr, kind: stretch, quantity: PSRR, unit: dB,
     brief: "measured and printed", reason: "the brief's stretch row, no figure given"}
  - {id: cmrr, kind: stretch, quantity: CMRR, unit: dB,
     brief: "measured and printed", reason: "the brief's stretch row, no figure given"}

blocks:
  dda_in:
    description: noise-optimised first stage of the topology A DDA (nmos pair, pmos diode loads at 2x L, rppd-referenced tail mirror)
    rows:
      - {id: gain, kind: binding, quantity: differential gain at 1 MHz, unit: dB, min: 8.9, max: 11.9,
         bench: ac, figure: gain_db, brief: "stage budget of the 40 +-1.5 dB chain",
         reason: "gain 3.3 (10.4 dB) as in the seed paper attenuates the second stage's noise; +-1.5 dB is the brief's gain tolerance"}
      - {id: noise, kind: binding, quantity: "input-referred noise density at 1 MHz, referred to the sensor's v_oc (noise_reference), noisy 1 Gohm sense-node bias", unit: nV/rtHz, max: 40,
         bench: noise, figure: noise_nv, brief: "60 nV/rtHz for the whole chain",
         reason: "on the sensor's v_oc, the reference of the brief's system row, the first stage gets 40^2/60^2 = 44 % of the chain's noise power; the rest is left for stage 2 and its aux ports, the reset network beyond the 1 Gohm stand-in, chopper residue and the VGA",
         revised: {from: 45, reason: "the row moved from the loaded sense node (lowered by Miller feedback, blind to the input divider) to the sensor's v_oc; 45 nV/rtHz at the node was 56 % of the chain's power, 40 on v_oc leaves stage 2 room for its aux ports (issue 5)"}}
      - {id: bandwidth, kind: binding, quantity: -3 dB bandwidth into 200 fF per output, unit: MHz, min: 10,
         bench: ac, figure: bw_mhz, brief: ">= 3 MHz unchopped for the chain",
         reason: "the stage sits inside a 1 MHz chopper loop: its pole must sit well above the 3rd chopping harmonic and the chain's 3 MHz"}
      - {id: idd, kind: binding, quantity: supply current, unit: uA, max: 120,
         bench: op, figure: idd_ua, brief: "<= 400 uA for the chain",
         reason: "its share of the brief's 400 uA; the second stage and output get the most current (seed paper)"}
      - {id: offset, kind: binding, quantity: "input offset |mean|+3 sigma, mismatch MC", unit: mV, max: 15,
         bench: mc, figure: offset_mv, brief: "<= 200 uV residual after chopping",
         reason: "before chopping; the chopper and DC loop remove it, but 15 mV x gain must not clip stage 2"}
      - {id: area, kind: report, quantity: layout area (bounding box), unit: um2,
         bench: layout, figure: area_um2, brief: "<= 0.08 mm2 for front end + VGA + filter cap",
         reason: "reported, no limit yet: the area budget is set once topology B is drawn"}

# Cross-checks: each figure is rebuilt by an independent path, and the two
# must agree within these tolerances (relative), at every corner and view.
checks:
  noise_sum_tol: "1 %"    # per-device RSS of .noise vs ngspice's total (KIT_NOTES: OSDI noise summing)
  noise_path_tol: 0.01    # onoise/|dVout/dVm| vs ngspice's inoise, both times k_oc

# Corners. A corner name is <mos>_<vdd>_<cap>; the rppd/rhigh corner follows
# the cap corner (typ/bcs/wcs) because both are the passives' process spread.
corners:
  short: [tt_3v3_typ, ss_3v0_wcs, ff_3v6_bcs]
  full:
    mos: [tt, ss, ff, sf, fs]
    vdd: [3.0, 3.3, 3.6]
    cap: [typ, bcs, wcs]
  mc_runs: {short: 40, full: 40}
  mc_seed: 11
