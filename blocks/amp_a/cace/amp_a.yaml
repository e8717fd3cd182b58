# CACE 2.13 datasheet for amp_a (short form), written by pavo.cace_sheet from datasheet.in.yaml and spec/spec.yaml: do not edit.
name: amp_a
description: 'Topology A''s amplifier: the dda (stage 1 = dda_in) with its DC-offset servo (offset_loop) closed around it
  through AUX1, one hierarchical cell (XDDA, XOL) (PAVO, IHP SG13G2, 3.3 V hv devices)'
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
  netlist: ../../build/amp_a/cace/netlist
  runs: ../../build/amp_a/cace/runs
  layout: ../../build/amp_a/layout
not_in_cace:
  gain_dev: '|1/(1+T)| at 1 MHz needs the servo''s loop gain T, i.e. the loop broken inside the DUT (the loop bench moves
    the DDA''s AUX1 gates, nets A1P/A1N of XDDA, to probe nodes with a differential Middlebrook/Tian double injection, blocks/amp_a/block.yaml
    probe); CACE includes the DUT netlist unchanged as one instance, so no CACE testbench can open the loop. The row is held
    by the plain loop deck only (tests/cases/amp_a/loop, `python -m pavo check`).'
  loop_pm: the servo loop's phase margin needs the same broken loop (differential double injection at the DDA's AUX1 gates
    A1P/A1N inside amp_a, blocks/amp_a/block.yaml probe); CACE includes the DUT netlist unchanged as one instance, so no CACE
    testbench can open the loop. The row is held by the plain loop deck only (tests/cases/amp_a/loop, `python -m pavo check`).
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
    description: non-inverting input (stage 1
    sense node): null
    type: signal
    direction: input
  INN:
    description: inverting input (stage 1
    sense node): null
    type: signal
    direction: input
  OUTP:
    description: positive output
    type: signal
    direction: output
  OUTN:
    description: negative output
    type: signal
    direction: output
  A2P:
    description: AUX2 (AC sensor-offset injection) non-inverting input
    type: signal
    direction: input
  A2N:
    description: AUX2 (AC sensor-offset injection) inverting input
    type: signal
    direction: input
  NB:
    description: stage 1's tail mirror gate (the chain's bias reference)
    type: signal
    direction: output
  VCM:
    description: output common-mode reference (replica of stage 1's load diode)
    type: signal
    direction: output
default_conditions:
  vdd:
    description: supply voltage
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
  rc_corner:
    description: cap/res corner (cornerCAP.lib cap_<x>, cornerRES.lib res_<x>)
    display: RC corner
    enumerate:
    - typ
    - wcs
    - bcs
  temperature:
    description: junction temperature
    display: Temp
    unit: °C
    typical: 27
  vcm:
    description: input common mode (sense-node bias level)
    display: Vcm
    unit: V
    typical: 1.4
  cload:
    description: load capacitance on each output
    display: CL
    unit: fF
    typical: 300
  c0:
    description: sense capacitance at rest (noise bench)
    display: C0
    unit: fF
    typical: 20
  dc:
    description: sense capacitance change dC (noise bench)
    display: dC
    unit: fF
    typical: 1
  cp:
    description: parasitic capacitance of each sense node (noise bench)
    display: Cp
    unit: fF
    typical: 20
  vm:
    description: modulation amplitude Vm (AC 1 in the noise bench; scales cn_in only)
    display: Vm
    unit: V
    typical: 1
parameters:
  idd:
    display: Operating point
    description: DC operating point with the servo closed, inputs at Vcm and AUX2 at the DUT's VCM output (the shared op deck)
    spec:
      idd:
        display: Idd
        description: DC current drawn from VDD (DDA and servo)
        unit: uA
        maximum:
          value: 250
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
      vcm_ref:
        display: V(VCM)
        description: the DUT's VCM reference output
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
        - vcm_ref
  gain:
    display: Closed-loop response
    description: 'ideal differential drive of INP/INN, the servo closed (the plain ac deck): the band-pass (v(outp)-v(outn))/(v(inp)-v(inn)),
      its gain at fgain, the high-pass and upper -3 dB corners from the response''s maximum, and the AUX2 port''s gain against
      the input port at fgain'
    spec:
      gain_1m:
        display: Gain @1 MHz
        description: closed-loop differential gain from INP/INN at fgain
        unit: dB
        minimum:
          value: 29.5
        typical:
          value: any
        maximum:
          value: 32.5
      hp:
        display: High-pass corner
        description: lower frequency where the gain is 3 dB below its maximum (the servo's corner)
        unit: kHz
        minimum:
          value: 20
        maximum:
          value: 150
      bw:
        display: -3 dB bandwidth
        description: upper frequency where the gain is 3 dB below its maximum
        unit: MHz
        minimum:
          value: 6
      k2:
        display: AUX2 gain k2
        description: gain from A2P/A2N over the gain from INP/INN, at fgain
        unit: dB
        minimum:
          value: -31
        maximum:
          value: -20
      gain_max:
        display: Peak gain
        description: the response's maximum (the corners' reference, information)
        unit: dB
        typical:
          value: any
    tool:
      ngspice:
        template: tb_ac.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - gain_1m
        - hp
        - bw
        - k2
        - gain_max
    conditions:
      fgain:
        description: gain frequency
        display: f
        unit: Hz
        typical: 1000000.0
  noise:
    display: Input-referred noise
    description: .noise output density at fnoise over |dVout/dv_oc|, v_oc = 4 dC Vm/(2 C0 + Cp) the sensor's open-circuit
      differential voltage (the project's noise reference); sensor front end, noisy 1 GOhm sense-node bias, AUX2 at the DUT's
      VCM output, the servo closed (its noise is in the figure)
    spec:
      vn_in:
        display: Input noise density
        description: sensor-referred noise onoise / |V(outp,outn)/V(vm)| x 4 dC/(2 C0 + Cp) at fnoise
        unit: nV/√Hz
        maximum:
          value: 45
      vn_node:
        display: Sense-node noise density
        description: onoise / |V(outp,outn)/V(inp,inn)| (information; lowered by Miller feedback, never a limit)
        unit: nV/√Hz
        typical:
          value: any
      cn_in:
        display: Capacitance resolution
        description: vn_in (2 C0 + Cp)/(4 Vm); CACE 2.13 knows no zepto prefix, so the bench writes it in zF/√Hz
        unit: zF/√Hz
        typical:
          value: any
    tool:
      ngspice:
        template: tb_noise.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - vn_in
        - vn_node
        - cn_in
        - onoise
        - hvm
    conditions:
      fnoise:
        description: noise frequency
        display: f
        unit: Hz
        typical: 1000000.0
  offset:
    display: Output offset (MC, servo closed)
    description: 'mismatch Monte Carlo over every device of the DDA and the servo, as the plain mc deck: setseed mc_seed,
      then per sample reset and op at Vid = 0 with the servo closed; |mean|+3 sigma of the output'
    spec:
      offset_3s:
        display: Output offset abs(mean)+3 sigma
        description: output offset v(outp)-v(outn) at Vid = 0, servo closed, |mean|+3 sigma (sample sigma)
        unit: mV
        maximum:
          value: 50
      offset_mean:
        display: Output offset mean
        unit: mV
        typical:
          value: any
      offset_sigma:
        display: Output offset sigma
        unit: mV
        typical:
          value: any
      aux1_3s:
        display: Servo output abs(mean)+3 sigma
        description: the servo's differential output V(A1P)-V(A1N), the DDA's AUX1 drive (information; the dda's aux1_range
          is its reach)
        unit: V
        typical:
          value: any
      cm_err_3s:
        display: CM error abs(mean)+3 sigma
        description: output common mode - V(VCM) over the samples, |mean|+3 sigma (information)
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
        - aux1_3s
        - cm_err_3s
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
