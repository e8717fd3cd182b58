# CACE 2.13 datasheet for offset_loop (full form), written by pavo.cace_sheet from datasheet.in.yaml and spec/spec.yaml: do not edit.
name: offset_loop
description: 'DC-offset servo of topology A: an rhigh-degenerated nmos pair (gm ~ 1/(n Rs)) integrating onto a floating cap_cmim,
  outputs to the DDA''s AUX1 port at the DDA''s VCM (two-pair CMFB, CM-only compensation caps); every current mirrors dda_in''s
  NB (PAVO, IHP SG13G2, 3.3 V hv devices)'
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
not_in_cace:
  cm_pm: the common-mode loop phase margin needs the loop broken inside the DUT (the cmloop bench moves the gates of the CMFB-driven
    loads XMLC1/XMLC2, net PCM, to a probe node with a Middlebrook/Tian double injection, blocks/offset_loop/block.yaml probe);
    CACE includes the DUT netlist unchanged as one instance, so no CACE testbench can open the loop. The row is held by the
    plain cmloop deck only (tests/cases/offset_loop/cmloop, `python -m pavo check`).
pins:
  VDD:
    description: positive supply
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  VSS:
    description: ground
    type: ground
    direction: inout
  INP:
    description: non-inverting input (from the DDA's OUTN in amp_a)
    type: signal
    direction: input
  INN:
    description: inverting input (from the DDA's OUTP in amp_a)
    type: signal
    direction: input
  OUTP:
    description: positive output (to the DDA's AUX1)
    type: signal
    direction: output
  OUTN:
    description: negative output (to the DDA's AUX1)
    type: signal
    direction: output
  NB:
    description: bias (dda_in's tail-mirror gate; every current here mirrors it)
    type: signal
    direction: input
  VCM:
    description: output common-mode reference (the DDA's VCM)
    type: signal
    direction: input
default_conditions:
  vdd:
    description: supply voltage (also the NB replica's; the inputs' and VCM's level is vdd - 1.0 V)
    display: VDD
    unit: V
    enumerate:
    - 3.0
    - 3.3
    - 3.6
  corner:
    description: MOS process corner (cornerMOShv.lib mos_<corner>)
    display: Corner
    enumerate:
    - tt
    - ss
    - ff
    - sf
    - fs
  rc_corner:
    description: cap/res corner (cornerCAP.lib cap_<x>, cornerRES.lib res_<x>)
    display: RC corner
    enumerate:
    - typ
    - bcs
    - wcs
  temperature:
    description: junction temperature
    display: Temp
    unit: °C
    typical: 27
  vcm:
    description: 'block.yaml vcm: a bench source no front end uses (the inputs sit at vdd - 1.0 V)'
    display: Vcm
    unit: V
    typical: 2.3
  cload:
    description: load capacitance on each output (the DDA's AUX1 gates)
    display: CL
    unit: fF
    typical: 30
parameters:
  idd:
    display: Operating point
    description: DC operating point, outputs free, inputs at vcmo = vdd - 1.0 V (the shared op deck)
    spec:
      idd:
        display: Idd
        description: DC current drawn from VDD (the NB replica has its own supply)
        unit: uA
        maximum:
          value: 10
      cm_err:
        display: CM error
        description: '|output common mode - V(VCM)|, the CMFB error'
        unit: mV
        maximum:
          value: 50
      vout_cm:
        display: Vout,cm
        description: output common mode (operating-point sanity)
        unit: V
        typical:
          value: any
      vnb:
        display: V(NB)
        description: the replica's bias voltage
        unit: V
        typical:
          value: any
    tool:
      ngspice:
        template: tb_op.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - idd
        - cm_err
        - vout_cm
        - vout_diff
        - vnb
  gm:
    display: Transconductance
    description: 'outputs held at vcmo (the plain gm deck): dc sweep of vid over +-2 V, the current into the integrating capacitor
      (i(Vop) - i(Von))/2, gm its slope at 0; the linear range where the current falls 10 % below gm vid (smaller polarity,
      the sweep''s end if it never does)'
    spec:
      gm:
        display: gm
        description: integrator transconductance, DC slope at vid = 0
        unit: uA/V
        minimum:
          value: 0.2
        maximum:
          value: 0.6
      lin:
        display: Input linear range
        description: differential input where the output current falls 10 % below gm vid (smaller polarity)
        unit: V
        minimum:
          value: 0.45
      lin_pos:
        display: Linear range (positive)
        unit: V
        typical:
          value: any
      lin_neg:
        display: Linear range (negative)
        unit: V
        typical:
          value: any
      gm_ac:
        display: gm (ac, 1 kHz)
        description: the same transconductance from a small-signal analysis (information)
        unit: uA/V
        typical:
          value: any
    tool:
      ngspice:
        template: tb_gm.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - gm
        - lin
        - lin_pos
        - lin_neg
        - gm_ac
  integrator:
    display: Integrator response
    description: 'outputs free (the plain ac deck): (OUTP-OUTN)/(INP-INN) = gm/(s C) above its low pole; the filter corner
      where it crosses unity, the DC gain at fa0; the integrating capacitance from a differential current (Icp into OUTP,
      Icn out of OUTN) at fcap'
    spec:
      f_int:
        display: Filter corner
        description: unity-gain frequency of the integrator, gm/(2 pi C)
        unit: kHz
        minimum:
          value: 15
        maximum:
          value: 76
      a0:
        display: DC gain
        description: (OUTP-OUTN)/(INP-INN) at fa0
        unit: dB
        minimum:
          value: 34
      c_int:
        display: Integrating capacitance
        description: differential capacitance i/(2 pi fcap |v_d|) (the spec's report row cap)
        unit: pF
        typical:
          value: any
    tool:
      ngspice:
        template: tb_ac.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - f_int
        - a0
        - c_int
    conditions:
      fa0:
        description: DC gain frequency
        display: f(a0)
        unit: Hz
        typical: 0.1
      fcap:
        description: capacitance frequency
        display: f(C)
        unit: Hz
        typical: 100000.0
  range:
    display: Output range
    description: 'outputs free (the plain range deck): dc sweep of vid over +-20 mV; the differential output where the static
      slope has fallen to half of its peak, the smaller polarity'
    spec:
      out_range:
        display: Output range
        description: differential output at half the peak slope (smaller polarity)
        unit: V
        minimum:
          value: 0.6
      out_pos:
        display: Output range (positive)
        unit: V
        typical:
          value: any
      out_neg:
        display: Output range (negative)
        unit: V
        typical:
          value: any
      slope_max:
        display: Peak static gain
        description: the static transfer's peak slope (V/V, information)
        typical:
          value: any
    tool:
      ngspice:
        template: tb_range.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - out_range
        - out_pos
        - out_neg
        - slope_max
  offset:
    display: Input offset (MC)
    description: 'mismatch Monte Carlo as the plain mc deck, outputs held: setseed mc_seed, then per sample reset, the short-circuit
      current at vid = 0 and at 10 mV; the input offset -i0/gm, |mean|+3 sigma'
    spec:
      offset_3s:
        display: Input offset abs(mean)+3 sigma
        description: input that zeroes the output current, |mean|+3 sigma (sample sigma)
        unit: mV
        maximum:
          value: 40
      offset_mean:
        display: Input offset mean
        unit: mV
        typical:
          value: any
      offset_sigma:
        display: Input offset sigma
        unit: mV
        typical:
          value: any
    tool:
      ngspice:
        template: tb_mc_offset.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - offset_3s
        - offset_mean
        - offset_sigma
    conditions:
      mc_samples:
        description: Monte Carlo samples per condition
        display: N
        typical: 40
      mc_seed:
        description: ngspice setseed
        display: seed
        typical: 11
  area:
    display: Area
    description: bounding box of the layout (magic, from the GDS)
    spec:
      area:
        display: Area
        unit: µm²
        typical:
          value: any
      width:
        display: Width
        unit: µm
        typical:
          value: any
      height:
        display: Height
        unit: µm
        typical:
          value: any
    tool: magic_area
  drc:
    display: DRC
    description: KLayout DRC with the kit deck (ihp-sg13g2.drc, default tables)
    spec:
      drc_errors:
        display: DRC errors
        maximum:
          value: 0
    tool:
      klayout_drc:
        jobs: 1
  lvs:
    display: LVS
    description: 'netgen LVS: magic-extracted GDS netlist against the xschem netlist (kit netgen setup)'
    spec:
      lvs_errors:
        display: LVS errors
        maximum:
          value: 0
    tool: netgen_lvs
