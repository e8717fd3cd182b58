# CACE 2.13 datasheet for clkgen (full form), written by pavo.cace_sheet from datasheet.in.yaml and spec/spec.yaml: do not edit.
name: clkgen
description: Topology A's clock, chopper phases and reset every 16 chopper clocks (PAVO, IHP SG13G2, 3.3 V hv CMOS logic)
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
  netlist: ../../build/clkgen/cace/netlist
  runs: ../../build/clkgen/cace/runs
  layout: ../../build/clkgen/layout
not_in_cace:
  clocks_min: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  clocks_max: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  rst_width_min: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  rst_width_max: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  nol_mod_min: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  nol_mod_max: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  nol_demod_min: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  nol_demod_max: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  duty_p1: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  duty_p2: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  duty_d1: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  duty_d2: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  duty_asym_demod: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  duty_asym_mod: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  t_a: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly interpolated,
    counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it would need a second
    edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  t_b: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly interpolated,
    counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it would need a second
    edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  rise: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly interpolated,
    counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it would need a second
    edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  fall: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly interpolated,
    counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it would need a second
    edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  period: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly interpolated,
    counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it would need a second
    edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
  frame_leak: 'read edge by edge from the plain transient''s raw file by PAVO''s edge reader (pavo.edges: crossings linearly
    interpolated, counted, differenced and folded per figure); CACE 2.13 takes only the scalars a testbench writes, so it
    would need a second edge reader written in ngspice and a second 34 us transient per corner (about 80 s each)'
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
  CLK:
    description: input clock
    4 MHz: null
    type: signal
    direction: input
  P1:
    description: modulator phase 1 (nmos gates, high = on)
    type: signal
    direction: output
  P1B:
    description: modulator phase 1 complement (pmos gates)
    type: signal
    direction: output
  P2:
    description: modulator phase 2
    type: signal
    direction: output
  P2B:
    description: modulator phase 2 complement
    type: signal
    direction: output
  D1:
    description: demodulator phase 1
    type: signal
    direction: output
  D1B:
    description: demodulator phase 1 complement
    type: signal
    direction: output
  D2:
    description: demodulator phase 2
    type: signal
    direction: output
  D2B:
    description: demodulator phase 2 complement
    type: signal
    direction: output
  RST:
    description: reset pulse, every 16 chopper clocks
    type: signal
    direction: output
  RSTB:
    description: reset complement (the pmos diode switches' gates)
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
    description: unused (no analog input)
    display: Vcm
    unit: V
    typical: 1.65
  cload:
    description: load capacitance on every output
    display: CL
    unit: fF
    typical: 20
parameters:
  idd:
    display: Supply current
    description: 'the current drawn from VDD averaged over two chopper periods (1 to 3 us after the start, no reset in them:
      the counter starts from the same operating point), the clock running at 4 MHz, as the plain tran deck''s idd_ua'
    spec:
      idd:
        display: Idd
        description: average supply current, chopper at 1 MHz
        unit: uA
        maximum:
          value: 30
    tool:
      ngspice:
        template: tb_tran.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - idd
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
