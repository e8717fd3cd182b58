# CACE 2.13 datasheet for tgate (full form), written by pavo.cace_sheet from datasheet.in.yaml and spec/spec.yaml: do not edit.
name: tgate
description: One CMOS transmission gate between A and B, EN/ENB complementary (PAVO's minimal block, IHP SG13G2, 3.3 V hv
  devices)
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
  netlist: ../../build/tgate/cace/netlist
  runs: ../../build/tgate/cace/runs
  layout: ../../build/tgate/layout
not_in_cace:
  period: 'read edge by edge from the clocked transient''s raw file by PAVO''s edge reader (pavo.edges: EN''s mid-rail rises,
    linearly interpolated, the mean period over eight clocks); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second reader written in ngspice, one PAVO could compare but not share'
  qinj: 'read edge by edge from the clocked transient''s raw file by PAVO''s edge reader (pavo.edges: i(vs) integrated over
    200 ns after each fall of EN, the largest magnitude over eight edges); the same reason as period'
pins:
  VDD:
    description: positive supply (pmos body)
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  VSS:
    description: ground (nmos body)
    type: ground
    direction: inout
  A:
    description: switch terminal
    type: signal
    direction: inout
  B:
    description: switch terminal (the output the shared benches read)
    type: signal
    direction: inout
  EN:
    description: nmos gate, high = on
    type: signal
    direction: input
  ENB:
    description: pmos gate, low = on
    type: signal
    direction: input
default_conditions:
  vdd:
    description: supply voltage (EN's high level)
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
    description: level of A in the op bench
    display: Vcm
    unit: V
    typical: 1.4
  cload:
    description: load capacitance on B
    display: CL
    unit: fF
    typical: 100
parameters:
  idd:
    display: Supply current
    description: DC current drawn from VDD, gate on, A at Vcm, B unloaded at DC (as the plain op deck)
    spec:
      idd:
        display: Idd
        description: supply current
        unit: uA
        maximum:
          value: 1.0
      vout:
        display: V(B)
        description: level of B at the operating point (sanity)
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
        - vout
  ron:
    display: On-resistance
    description: (V(A) - V(B))/iload with iload drawn from B, A swept from 0.2 V to VDD - 0.2 V in 10 mV steps, the largest
      value over the sweep (as the plain ron deck)
    spec:
      ron:
        display: Ron (worst)
        description: largest on-resistance over the input level
        unit: ohm
        maximum:
          value: 5000.0
      ron_mid:
        display: Ron at Vcm
        description: on-resistance with A at vcm (information)
        unit: ohm
        typical:
          value: any
    tool:
      ngspice:
        template: tb_ron.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - ron
        - ron_mid
    conditions:
      iload:
        description: test current drawn from B
        display: Iload
        unit: uA
        typical: 10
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
