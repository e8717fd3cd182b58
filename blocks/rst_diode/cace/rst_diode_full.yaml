# CACE 2.13 datasheet for rst_diode (full form), written by pavo.cace_sheet from datasheet.in.yaml and spec/spec.yaml: do not edit.
name: rst_diode
description: 'Topology A''s reset of the sense nodes: one hv pMOS per node, each in an n-well of its own with its body at
  its source, the reset level VR; gate RSTB from clkgen (PAVO, IHP SG13G2, 3.3 V hv devices)'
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
  netlist: ../../build/rst_diode/cace/netlist
  runs: ../../build/rst_diode/cace/runs
  layout: ../../build/rst_diode/layout
not_in_cace:
  leak_hot: the 85 C half of the plain leak deck, which runs both temperatures in one deck (set temp 27, then 85); this sheet's
    bench is its 27 C half, at the CACE temperature condition
  droop: 'the first run of the plain tran deck: a 16 us float at 85 C under tight tolerances (abstol 1e-16, chgtol 1e-20,
    reltol 1e-5), read from its first and last samples, whose second run is the edge reader''s; left to the plain deck (cross-checked
    there against the leakage by hand, rst_droop)'
  settle: read edge by edge from the plain reset transient's raw file by PAVO's edge reader (pavo.edges); CACE 2.13 takes
    only the scalars a testbench writes
  kickback: read edge by edge from the plain reset transient's raw file by PAVO's edge reader (pavo.edges); CACE 2.13 takes
    only the scalars a testbench writes
  noise: 'an equivalent shunt resistance that PAVO computes in Python (blocks/rst_diode/figures.py) from three noise analyses:
    the off switch''s density at 27 and 85 C and the on switch''s integrated kT/C, held over 16 us and averaged over 1 MHz
    +- 1 kHz (a zero-order hold''s sinc^2); no one scalar of a deck'
pins:
  VR:
    description: reset level (the wells' and the sources' potential)
    type: signal
    direction: input
  RSTB:
    description: 'reset gate, from clkgen: low = reset, VDD = off'
    type: signal
    direction: input
  SP:
    description: positive sense node
    type: signal
    direction: inout
  SN:
    description: negative sense node
    type: signal
    direction: inout
default_conditions:
  vdd:
    description: supply voltage (RSTB's high level, the switches off)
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
    description: junction temperature (the leak row's 27 C)
    display: Temp
    unit: °C
    typical: 27
  vcm:
    description: the reset level VR (the DDA's input common mode)
    display: VR
    unit: V
    typical: 1.4
  cload:
    description: 'on each sense node beside the sensor: the DDA''s input (the tran and noise benches''; unused by leak)'
    display: CL
    unit: fF
    typical: 80
  c0:
    description: sense capacitance at rest (the tran and noise benches' sensor; unused by leak)
    display: C0
    unit: fF
    typical: 20
  dc:
    description: sense capacitance change dC (the sensor; unused by leak)
    display: dC
    unit: fF
    typical: 1
  cp:
    description: parasitic capacitance of each sense node (the sensor; unused by leak)
    display: Cp
    unit: fF
    typical: 20
  vm:
    description: modulation amplitude Vm (the sensor; unused by leak)
    display: Vm
    unit: V
    typical: 1
parameters:
  leak:
    display: Leakage
    description: 'the 27 C part of the plain leak deck: RSTB at VDD (switches off), each sense node held by a source at VR
      + 50 mV and then VR - 50 mV, |the current it takes|; the largest of the four'
    spec:
      leak:
        display: Leakage (largest)
        description: leakage of an off switch into its sense node held 50 mV above or below VR, the largest
        unit: fA
        maximum:
          value: 100
      leak_pos:
        display: Leakage, node above VR
        description: the node 50 mV above VR, the larger of SP and SN
        unit: fA
        typical:
          value: any
      leak_neg:
        display: Leakage, node below VR
        description: the node 50 mV below VR, the larger of SP and SN
        unit: fA
        typical:
          value: any
    tool:
      ngspice:
        template: tb_leak.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - leak
        - leak_pos
        - leak_neg
  area:
    display: Area
    description: bounding box of the layout (magic, from the GDS)
    spec:
      area:
        display: Area
        unit: µm²
        typical:
          value: any
    tool: magic_area
