# CACE 2.13 datasheet template of dda (hand-written; the one file to edit here).
#
# pavo/cace_sheet.py fills it from spec/spec.yaml and writes dda.yaml (short
# form) and dda_full.yaml (full form) beside it. A string value "spec:<key>"
# is replaced by the spec's value:
#   spec:<row>.min, spec:<row>.max   a limit of this block's spec row <row>
#   spec:corners.mos                 MOS corners of the run form (cornerMOShv.lib mos_<x>)
#   spec:corners.vdd                 supply voltages of the run form [V]
#   spec:corners.cap, spec:corners.res   cap/res corners of the run form (res follows cap)
#   spec:mc_runs, spec:mc_seed       Monte Carlo samples of the run form, ngspice setseed
# An unknown key is an error. Every limit of a simulated result must be such a
# reference (tests/test_cace.py); units are the spec row's (rtHz written as √Hz).
# The benches are the plain ngspice decks (blocks/dda/bench/: direct and sensor
# front ends, ac/mc/swing.ctl, the shared op and sensor-referred noise decks); the
# sensor, load and bias below are theirs (pavo/sensor.py Sensor(),
# blocks/dda/block.yaml vcm and cload). The aux inputs A1P/A1N/A2P/A2N sit at
# the DUT's own VCM output in every bench (ideal VCVS, as the plain front ends).
name: dda
description: >-
  Two-stage differential difference amplifier of the chopper readout (stage 1 = dda_in, main and two
  auxiliary pairs into pmos cascode loads, rppd gain resistors, CMFB to a VCM replica; PAVO, IHP SG13G2,
  3.3 V hv devices)
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: PAVO
  company: null
  creation_date: '2025'
  license: null
paths:
  root: ..
  schematic: schematic
  templates: cace/templates
  netlist: ../../build/dda/cace/netlist
  runs: ../../build/dda/cace/runs
  layout: ../../build/dda/layout
# Spec rows with limits that this sheet does not measure, each with the reason
# (tests/test_cace.py: a limited row of the block may be absent from the
# parameters below only if it is named here, and only rows of the block may be
# named). CACE 2.13 ignores top-level keys it does not know (checked: the sheet
# reads and runs with this key), so the filled sheets keep it as written.
not_in_cace:
  cm_pm: >-
    the common-mode loop phase margin needs the loop broken inside the DUT (the cmloop bench moves
    the CMFB pair's gate net CS to a probe node with a Middlebrook/Tian double injection,
    blocks/dda/block.yaml probe); CACE includes the DUT netlist unchanged as one instance, so no
    CACE testbench can open the loop. The row is held by the plain cmloop deck only
    (tests/cases/dda/cmloop, `python -m pavo check`).
pins:
  VDD: {description: positive supply, type: power, direction: inout, Vmin: 3.0, Vmax: 3.6}
  VSS: {description: ground, type: ground, direction: inout}
  INP: {description: non-inverting input (stage 1, sense node), type: signal, direction: input}
  INN: {description: inverting input (stage 1, sense node), type: signal, direction: input}
  OUTP: {description: positive output, type: signal, direction: output}
  OUTN: {description: negative output, type: signal, direction: output}
  A1P: {description: AUX1 (DC-offset loop) non-inverting input, type: signal, direction: input}
  A1N: {description: AUX1 (DC-offset loop) inverting input, type: signal, direction: input}
  A2P: {description: AUX2 (AC sensor-offset injection) non-inverting input, type: signal, direction: input}
  A2N: {description: AUX2 (AC sensor-offset injection) inverting input, type: signal, direction: input}
  NB: {description: stage 1's tail mirror gate (the chain's bias reference), type: signal, direction: output}
  VCM: {description: output common-mode reference (replica of stage 1's load diode), type: signal, direction: output}
default_conditions:
  vdd:
    description: supply voltage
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
  vcm: {description: input common mode (sense-node bias level), display: Vcm, unit: V, typical: 1.4}
  cload: {description: load capacitance on each output, display: CL, unit: fF, typical: 300}
  c0: {description: sense capacitance at rest (noise bench), display: C0, unit: fF, typical: 20}
  dc: {description: sense capacitance change dC (noise bench), display: dC, unit: fF, typical: 1}
  cp: {description: parasitic capacitance of each sense node (noise bench), display: Cp, unit: fF, typical: 20}
  vm: {description: modulation amplitude Vm (AC 1 in the noise bench; scales cn_in only), display: Vm, unit: V, typical: 1}
parameters:
  idd:
    display: Operating point
    description: DC operating point, inputs at Vcm and aux ports at the DUT's VCM output (the plain op deck)
    spec:
      idd:
        display: Idd
        description: DC current drawn from VDD
        unit: uA
        maximum: {value: spec:idd.max}
      cm_err:
        display: CM error
        description: '|output common mode - V(VCM)|, the CMFB error'
        unit: mV
        maximum: {value: spec:cm_err.max}
      vout_cm:
        display: Vout,cm
        description: output common mode (operating-point sanity)
        unit: V
        typical: {value: any}
      vcm_ref:
        display: V(VCM)
        description: the DUT's VCM reference output
        unit: V
        typical: {value: any}
    tool:
      ngspice:
        template: tb_op.sch
        format: ascii
        suffix: .data
        variables: [null, idd, cm_err, vout_cm, vout_diff, vcm_ref]
  gain:
    display: Differential gain
    description: >-
      ideal differential drive of INP/INN (the plain ac deck): gain (v(outp)-v(outn))/(v(inp)-v(inn)) at
      fgain, -3 dB bandwidth, and the aux ports' gains against the main port at fgain,
      out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]; then AUX1's reach, a DC sweep of A1P-A1N over +-1 V
    spec:
      gain_1m:
        display: Gain @1 MHz
        description: differential gain from INP/INN at fgain
        unit: dB
        minimum: {value: spec:gain.min}
        typical: {value: any}
        maximum: {value: spec:gain.max}
      bw:
        display: -3 dB bandwidth
        description: frequency where the gain falls 3 dB below its 10 kHz value
        unit: MHz
        minimum: {value: spec:bandwidth.min}
      k1:
        display: AUX1 gain k1
        description: gain from A1P/A1N over the gain from INP/INN, at fgain
        unit: dB
        minimum: {value: spec:k1.min}
        maximum: {value: spec:k1.max}
      k2:
        display: AUX2 gain k2
        description: gain from A2P/A2N over the gain from INP/INN, at fgain
        unit: dB
        minimum: {value: spec:k2.min}
        maximum: {value: spec:k2.max}
      gain_lf:
        display: Gain @10 kHz
        description: differential gain at 10 kHz (the bandwidth's reference, information)
        unit: dB
        typical: {value: any}
      aux1_range:
        display: AUX1 reach
        description: >-
          output shift v(outp)-v(outn) with AUX1 driven to +-1 V differential (DC sweep of vx1, inputs at
          Vcm), the smaller polarity: the most DDA output offset the servo can cancel
        unit: V
        minimum: {value: spec:aux1_range.min}
      aux1_pos: {display: AUX1 reach (+1 V), unit: V, typical: {value: any}}
      aux1_neg: {display: AUX1 reach (-1 V), unit: V, typical: {value: any}}
    tool:
      ngspice:
        template: tb_ac.sch
        format: ascii
        suffix: .data
        variables: [null, gain_1m, bw, k1, k2, gain_lf, aux1_range, aux1_pos, aux1_neg]
    conditions:
      fgain: {description: gain frequency, display: f, unit: Hz, typical: 1.0e+6}
  noise:
    display: Input-referred noise
    description: >-
      .noise output density at fnoise over |dVout/dv_oc|, v_oc = 4 dC Vm/(2 C0 + Cp) the sensor's
      open-circuit differential voltage (the project's noise reference); sensor front end, noisy 1 GOhm
      sense-node bias, aux ports at the DUT's VCM output (their pairs' noise is in the figure)
    spec:
      vn_in:
        display: Input noise density
        description: sensor-referred noise onoise / |V(outp,outn)/V(vm)| x 4 dC/(2 C0 + Cp) at fnoise
        unit: nV/√Hz
        maximum: {value: spec:noise.max}
      vn_node:
        display: Sense-node noise density
        description: onoise / |V(outp,outn)/V(inp,inn)| (information; lowered by Miller feedback, never a limit)
        unit: nV/√Hz
        typical: {value: any}
      cn_in:
        display: Capacitance resolution
        description: vn_in (2 C0 + Cp)/(4 Vm); CACE 2.13 knows no zepto prefix, so the bench writes it in zF/√Hz
        unit: zF/√Hz
        typical: {value: any}
    tool:
      ngspice:
        template: tb_noise.sch
        format: ascii
        suffix: .data
        variables: [null, vn_in, vn_node, cn_in, onoise, hvm]
    conditions:
      fnoise: {description: noise frequency, display: f, unit: Hz, typical: 1.0e+6}
  offset:
    display: Output offset (MC)
    description: >-
      mismatch Monte Carlo as the plain mc deck: setseed mc_seed, then per sample reset, op at Vid = 0
      (the output offset the DC loop must cancel) and at 1 mV; |mean|+3 sigma over the samples
    spec:
      offset_3s:
        display: Output offset abs(mean)+3 sigma
        description: output offset v(outp)-v(outn) at Vid = 0, |mean|+3 sigma (sample sigma)
        unit: mV
        maximum: {value: spec:offset_out.max}
      offset_mean: {display: Output offset mean, unit: mV, typical: {value: any}}
      offset_sigma: {display: Output offset sigma, unit: mV, typical: {value: any}}
      offset_in_3s:
        display: Input offset abs(mean)+3 sigma
        description: the output offset over each sample's gain (1 mV step), |mean|+3 sigma (information)
        unit: mV
        typical: {value: any}
      cm_err_3s:
        display: CM error abs(mean)+3 sigma
        description: output common mode - V(VCM) over the samples, |mean|+3 sigma (information)
        unit: mV
        typical: {value: any}
    tool:
      ngspice:
        template: tb_mc_offset.sch
        format: ascii
        suffix: .data
        variables: [null, offset_3s, offset_mean, offset_sigma, offset_in_3s, cm_err_3s]
    conditions:
      mc_samples: {description: Monte Carlo samples per condition, display: N, typical: spec:mc_runs}
      mc_seed: {description: ngspice setseed, display: seed, typical: spec:mc_seed}
  swing:
    display: Output swing
    description: >-
      DC sweep of Vid over +-60 mV (the plain swing deck); the differential output where
      Vout/(A0 Vin) falls to 0.99, A0 the slope at the origin, the smaller of the two polarities
    spec:
      swing:
        display: Swing at 1 % compression
        description: differential output amplitude at 1 % gain compression (smaller polarity)
        unit: V
        minimum: {value: spec:swing.min}
      swing_pos: {display: Swing (positive), unit: V, typical: {value: any}}
      swing_neg: {display: Swing (negative), unit: V, typical: {value: any}}
      gain_dc:
        display: DC gain
        description: slope of the static transfer at the origin (V/V, information)
        typical: {value: any}
    tool:
      ngspice:
        template: tb_swing.sch
        format: ascii
        suffix: .data
        variables: [null, swing, swing_pos, swing_neg, gain_dc]
  area:
    display: Area
    description: bounding box of the layout (magic, from the GDS)
    spec:
      area: {display: Area, unit: µm², typical: {value: any}}
      width: {display: Width, unit: µm, typical: {value: any}}
      height: {display: Height, unit: µm, typical: {value: any}}
    tool: magic_area
  drc:
    display: DRC
    description: KLayout DRC with the kit deck (ihp-sg13g2.drc, default tables)
    spec:
      drc_errors: {display: DRC errors, maximum: {value: 0}}
    tool:
      klayout_drc: {jobs: 1}
  lvs:
    display: LVS
    description: 'netgen LVS: magic-extracted GDS netlist against the xschem netlist (kit netgen setup)'
    spec:
      lvs_errors: {display: LVS errors, maximum: {value: 0}}
    tool: netgen_lvs
