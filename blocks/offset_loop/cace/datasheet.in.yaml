# CACE 2.13 datasheet template of offset_loop (hand-written; the one file to edit here).
#
# pavo/cace_sheet.py fills it from spec/spec.yaml and writes offset_loop.yaml
# (short form) and offset_loop_full.yaml (full form) beside it. A string value
# "spec:<key>" is replaced by the spec's value:
#   spec:<row>.min, spec:<row>.max   a limit of this block's spec row <row>
#   spec:corners.mos                 MOS corners of the run form (cornerMOShv.lib mos_<x>)
#   spec:corners.vdd                 supply voltages of the run form [V]
#   spec:corners.cap, spec:corners.res   cap/res corners of the run form (res follows cap)
#   spec:mc_runs, spec:mc_seed       Monte Carlo samples of the run form, ngspice setseed
# An unknown key is an error. Every limit of a simulated result must be such a
# reference (tests/test_cace.py); units are the spec row's.
# The benches are the plain ngspice decks (blocks/offset_loop/bench/: the direct
# front end, outputs free, for op/ac/range; the held front end, outputs held at
# vcmo by 0 V sources, for gm/mc). Both take NB from a replica of dda_in's
# reference (8 rppd 0.5u x 48u from its own supply Vddr into an nmos diode
# 8u/2u) and drive the inputs around vcmo = vdd - 1.0 V, the stand-in of the
# DDA's output common mode and VCM pin. vcm and cload below are
# blocks/offset_loop/block.yaml's (vcm: an unused source, as in the plain decks).
name: offset_loop
description: >-
  DC-offset servo of topology A: an rhigh-degenerated nmos pair (gm ~ 1/(n Rs)) integrating onto a floating
  cap_cmim, outputs to the DDA's AUX1 port at the DDA's VCM (two-pair CMFB, CM-only compensation caps); every
  current mirrors dda_in's NB (PAVO, IHP SG13G2, 3.3 V hv devices)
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
  netlist: ../../build/offset_loop/cace/netlist
  runs: ../../build/offset_loop/cace/runs
  layout: ../../build/offset_loop/layout
# Spec rows with limits that this sheet does not measure, each with the reason
# (tests/test_cace.py: a limited row of the block may be absent from the
# parameters below only if it is named here, and only rows of the block may be
# named). CACE 2.13 ignores top-level keys it does not know, so the filled
# sheets keep it as written.
not_in_cace:
  cm_pm: >-
    the common-mode loop phase margin needs the loop broken inside the DUT (the cmloop bench moves
    the gates of the CMFB-driven loads XMLC1/XMLC2, net PCM, to a probe node with a Middlebrook/Tian
    double injection, blocks/offset_loop/block.yaml probe); CACE includes the DUT netlist unchanged
    as one instance, so no CACE testbench can open the loop. The row is held by the plain cmloop
    deck only (tests/cases/offset_loop/cmloop, `python -m pavo check`).
pins:
  VDD: {description: positive supply, type: power, direction: inout, Vmin: 3.0, Vmax: 3.6}
  VSS: {description: ground, type: ground, direction: inout}
  INP: {description: non-inverting input (from the DDA's OUTN in amp_a), type: signal, direction: input}
  INN: {description: inverting input (from the DDA's OUTP in amp_a), type: signal, direction: input}
  OUTP: {description: positive output (to the DDA's AUX1), type: signal, direction: output}
  OUTN: {description: negative output (to the DDA's AUX1), type: signal, direction: output}
  NB: {description: bias (dda_in's tail-mirror gate; every current here mirrors it), type: signal, direction: input}
  VCM: {description: output common-mode reference (the DDA's VCM), type: signal, direction: input}
default_conditions:
  vdd:
    description: supply voltage (also the NB replica's; the inputs' and VCM's level is vdd - 1.0 V)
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
  vcm: {description: 'block.yaml vcm: a bench source no front end uses (the inputs sit at vdd - 1.0 V)', display: Vcm, unit: V, typical: 2.3}
  cload: {description: load capacitance on each output (the DDA's AUX1 gates), display: CL, unit: fF, typical: 30}
parameters:
  idd:
    display: Operating point
    description: DC operating point, outputs free, inputs at vcmo = vdd - 1.0 V (the shared op deck)
    spec:
      idd:
        display: Idd
        description: DC current drawn from VDD (the NB replica has its own supply)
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
      vnb:
        display: V(NB)
        description: the replica's bias voltage
        unit: V
        typical: {value: any}
    tool:
      ngspice:
        template: tb_op.sch
        format: ascii
        suffix: .data
        variables: [null, idd, cm_err, vout_cm, vout_diff, vnb]
  gm:
    display: Transconductance
    description: >-
      outputs held at vcmo (the plain gm deck): dc sweep of vid over +-2 V, the current into the
      integrating capacitor (i(Vop) - i(Von))/2, gm its slope at 0; the linear range where the current
      falls 10 % below gm vid (smaller polarity, the sweep's end if it never does)
    spec:
      gm:
        display: gm
        description: integrator transconductance, DC slope at vid = 0
        unit: uA/V
        minimum: {value: spec:gm.min}
        maximum: {value: spec:gm.max}
      lin:
        display: Input linear range
        description: differential input where the output current falls 10 % below gm vid (smaller polarity)
        unit: V
        minimum: {value: spec:lin.min}
      lin_pos: {display: Linear range (positive), unit: V, typical: {value: any}}
      lin_neg: {display: Linear range (negative), unit: V, typical: {value: any}}
      gm_ac:
        display: gm (ac, 1 kHz)
        description: the same transconductance from a small-signal analysis (information)
        unit: uA/V
        typical: {value: any}
    tool:
      ngspice:
        template: tb_gm.sch
        format: ascii
        suffix: .data
        variables: [null, gm, lin, lin_pos, lin_neg, gm_ac]
  integrator:
    display: Integrator response
    description: >-
      outputs free (the plain ac deck): (OUTP-OUTN)/(INP-INN) = gm/(s C) above its low pole; the filter
      corner where it crosses unity, the DC gain at fa0; the integrating capacitance from a differential
      current (Icp into OUTP, Icn out of OUTN) at fcap
    spec:
      f_int:
        display: Filter corner
        description: unity-gain frequency of the integrator, gm/(2 pi C)
        unit: kHz
        minimum: {value: spec:f_int.min}
        maximum: {value: spec:f_int.max}
      a0:
        display: DC gain
        description: (OUTP-OUTN)/(INP-INN) at fa0
        unit: dB
        minimum: {value: spec:a0.min}
      c_int:
        display: Integrating capacitance
        description: differential capacitance i/(2 pi fcap |v_d|) (the spec's report row cap)
        unit: pF
        typical: {value: any}
    tool:
      ngspice:
        template: tb_ac.sch
        format: ascii
        suffix: .data
        variables: [null, f_int, a0, c_int]
    conditions:
      fa0: {description: DC gain frequency, display: f(a0), unit: Hz, typical: 0.1}
      fcap: {description: capacitance frequency, display: f(C), unit: Hz, typical: 1.0e+5}
  range:
    display: Output range
    description: >-
      outputs free (the plain range deck): dc sweep of vid over +-20 mV; the differential output where the
      static slope has fallen to half of its peak, the smaller polarity
    spec:
      out_range:
        display: Output range
        description: differential output at half the peak slope (smaller polarity)
        unit: V
        minimum: {value: spec:out_range.min}
      out_pos: {display: Output range (positive), unit: V, typical: {value: any}}
      out_neg: {display: Output range (negative), unit: V, typical: {value: any}}
      slope_max:
        display: Peak static gain
        description: the static transfer's peak slope (V/V, information)
        typical: {value: any}
    tool:
      ngspice:
        template: tb_range.sch
        format: ascii
        suffix: .data
        variables: [null, out_range, out_pos, out_neg, slope_max]
  offset:
    display: Input offset (MC)
    description: >-
      mismatch Monte Carlo as the plain mc deck, outputs held: setseed mc_seed, then per sample reset,
      the short-circuit current at vid = 0 and at 10 mV; the input offset -i0/gm, |mean|+3 sigma
    spec:
      offset_3s:
        display: Input offset abs(mean)+3 sigma
        description: input that zeroes the output current, |mean|+3 sigma (sample sigma)
        unit: mV
        maximum: {value: spec:offset.max}
      offset_mean: {display: Input offset mean, unit: mV, typical: {value: any}}
      offset_sigma: {display: Input offset sigma, unit: mV, typical: {value: any}}
    tool:
      ngspice:
        template: tb_mc_offset.sch
        format: ascii
        suffix: .data
        variables: [null, offset_3s, offset_mean, offset_sigma]
    conditions:
      mc_samples: {description: Monte Carlo samples per condition, display: N, typical: spec:mc_runs}
      mc_seed: {description: ngspice setseed, display: seed, typical: spec:mc_seed}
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
