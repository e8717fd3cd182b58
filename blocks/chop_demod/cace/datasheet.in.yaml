# CACE 2.13 datasheet template of chop_demod (hand-written; the one file to edit here).
#
# pavo/cace_sheet.py fills it from spec/spec.yaml and writes chop_demod.yaml (short form) and
# chop_demod_full.yaml (full form) beside it ("spec:<key>" references: see
# blocks/dda_in/cace/datasheet.in.yaml). The one simulated parameter is the plain ron deck
# (bench/held.cir + bench/ron.ctl): the phases held, the inputs held at 1.8, 2.3 and 2.8 V,
# 1 uA into each output, in phase D1 and in phase D2. vcm (the DDA's output common mode) and
# cload (the VGA's input) are blocks/chop_demod/block.yaml's; no bench of this block drives
# the sensor model. The second simulated parameter is the plain mc deck (bench/driven.cir +
# bench/mc.ctl), the spec's runs and seed.
name: chop_demod
description: >-
  Topology A's passive demodulator at the DDA's outputs: cross-coupled CMOS transmission gates on clkgen's
  phases D1/D1B, D2/D2B (PAVO, IHP SG13G2, 3.3 V hv devices)
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: PAVO
  company: null
  creation_date: '2026'
  license: null
paths:
  root: ..
  schematic: schematic
  templates: cace/templates
  netlist: ../../build/chop_demod/cace/netlist
  runs: ../../build/chop_demod/cace/runs
  layout: ../../build/chop_demod/layout
# Spec rows with limits that this sheet does not measure, each with the reason
# (tests/test_cace.py); CACE 2.13 ignores the key.
not_in_cace:
  cg: >-
    read edge by edge from the plain 2.1 us transient's raw file by PAVO's edge reader (pavo.edges: the
    charge each clock pin draws per rise, the heaviest pin); CACE 2.13 takes only the scalars a testbench writes
  load: >-
    derived from the plain ac deck's -3 dB bandwidth (c_eq_ff: the capacitance beside the VGA's 200 fF that gives
    the pole on the DDA's 67 kOhm), a scalar a CACE bench could write, left to the plain deck here: this sheet
    runs one parameter (the ac deck also feeds the demod_ron cross-check against this sheet's ron)
  offset_resolved: >-
    the plain mc deck's second pass (its first 10 samples again at reltol 1e-7 against 1e-6): how far the
    offset figure moves with the simulator's tolerance, a property of the plain deck this sheet repeats
pins:
  VDD: {description: positive supply (the gates' wells and the phases' high level), type: power, direction: inout, Vmin: 3.0, Vmax: 3.6}
  VSS: {description: ground, type: ground, direction: inout}
  INP: {description: positive input (the DDA's OUTP), type: signal, direction: input}
  INN: {description: negative input (the DDA's OUTN), type: signal, direction: input}
  D1: {description: "phase D1 (nmos gates, high = on): INP to OUTP, INN to OUTN", type: signal, direction: input}
  D1B: {description: phase D1 complement (pmos gates), type: signal, direction: input}
  D2: {description: "phase D2: INP to OUTN, INN to OUTP", type: signal, direction: input}
  D2B: {description: phase D2 complement, type: signal, direction: input}
  OUTP: {description: positive output (to the VGA), type: signal, direction: output}
  OUTN: {description: negative output (to the VGA), type: signal, direction: output}
default_conditions:
  vdd:
    description: supply voltage (the phases' high level)
    display: VDD
    unit: V
    enumerate: spec:corners.vdd
  corner:
    description: MOS process corner (cornerMOShv.lib mos_<corner>)
    display: Corner
    enumerate: spec:corners.mos
  rc_corner:
    description: cap/res corner (cornerCAP.lib cap_<x>, cornerRES.lib res_<x>)
    display: RC corner
    enumerate: spec:corners.cap
  temperature: {description: junction temperature, display: Temp, unit: °C, typical: 27}
  vcm: {description: "the DDA's output common mode (the inputs' level at the operating point; the ron bench steps them to 1.8, 2.3, 2.8 V)", display: Vcm, unit: V, typical: 2.28}
  cload: {description: "load on each output, the VGA's input (the ac, tran and mc benches')", display: CL, unit: fF, typical: 200}
parameters:
  ron:
    display: On-resistance
    description: >-
      the plain ron deck: phases held, D1 then D2 (swapped by alter), the inputs at 1.8, 2.3 and 2.8 V, in each
      the rise of each output under a 1 uA test current over 1 uA; the largest of the twelve
    spec:
      ron:
        display: Ron (largest)
        description: on-resistance of a conducting gate with the inputs at 1.8, 2.3 and 2.8 V, the largest
        unit: kOhm
        maximum: {value: spec:ron.max}
      ron_lo:
        display: Ron at 1.8 V
        description: the inputs at 1.8 V, the worst of the four gates
        unit: kOhm
        typical: {value: any}
      ron_mid:
        display: Ron at 2.3 V
        description: the inputs at 2.3 V, the worst of the four gates
        unit: kOhm
        typical: {value: any}
      ron_hi:
        display: Ron at 2.8 V
        description: the inputs at 2.8 V, the worst of the four gates
        unit: kOhm
        typical: {value: any}
    tool:
      ngspice:
        template: tb_ron.sch
        format: ascii
        suffix: .data
        variables: [null, ron, ron_lo, ron_mid, ron_hi]
  offset:
    display: Output offset (MC)
    description: >-
      mismatch Monte Carlo as the plain mc deck: setseed mc_seed, then per sample reset and two chopper
      periods with the DDA model at rest; the output's average over the second period; |mean|+3 sigma,
      referred to the sensor's v_oc through the DDA's gain G_OC = 10^(31/20) x 60/138 = 15.4
      (blocks/chop_demod/figures.py, written out in the bench)
    spec:
      offset:
        display: Offset abs(mean)+3 sigma
        description: output offset |mean| + 3 sigma (sample sigma) over G_OC, referred to the sensor's v_oc
        unit: uV
        maximum: {value: spec:offset.max}
      offset_out: {display: Output offset abs(mean)+3 sigma, description: at the demodulator's output, unit: uV, typical: {value: any}}
      offset_out_mean: {display: Output offset mean, unit: uV, typical: {value: any}}
      offset_out_sigma: {display: Output offset sigma, unit: uV, typical: {value: any}}
    tool:
      ngspice:
        template: tb_mc.sch
        format: ascii
        suffix: .data
        variables: [null, offset, offset_out, offset_out_mean, offset_out_sigma]
    conditions:
      mc_samples: {description: Monte Carlo samples per condition, display: N, typical: spec:mc_runs}
      mc_seed: {description: ngspice setseed, display: seed, typical: spec:mc_seed}
  area:
    display: Area
    description: bounding box of the layout (magic, from the GDS)
    spec:
      area: {display: Area, unit: µm², typical: {value: any}}
    tool: magic_area
