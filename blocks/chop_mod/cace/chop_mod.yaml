# CACE 2.13 datasheet for chop_mod (short form), written by pavo.cace_sheet from datasheet.in.yaml and spec/spec.yaml: do not edit.
name: chop_mod
description: 'Topology A''s passive modulator: four CMOS transmission gates switch the sensor''s drive electrodes VM, VMN
  between VH and VL (VR +- Vm) on clkgen''s phases P1/P1B, P2/P2B (PAVO, IHP SG13G2, 3.3 V hv devices)'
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
  netlist: ../../build/chop_mod/cace/netlist
  runs: ../../build/chop_mod/cace/runs
  layout: ../../build/chop_mod/layout
not_in_cace:
  settle: 'read edge by edge from the plain 1.06 us transient''s raw file by PAVO''s edge reader (pavo.edges: crossings of
    the phases interpolated, per edge, the worst over four); CACE 2.13 takes only the scalars a testbench writes'
  q_sense: 'read edge by edge from the plain 1.06 us transient''s raw file by PAVO''s edge reader (pavo.edges: crossings of
    the phases interpolated, per edge, the worst over four); CACE 2.13 takes only the scalars a testbench writes'
  cg: 'read edge by edge from the plain 1.06 us transient''s raw file by PAVO''s edge reader (pavo.edges: crossings of the
    phases interpolated, per edge, the worst over four); CACE 2.13 takes only the scalars a testbench writes'
  idd: 'a scalar of the plain tran deck (VH''s and VDD''s average current over one period) that a CACE bench could write,
    left to the plain deck here: this sheet runs one parameter, and the transient is the edge reader''s (a second 1.06 us
    transient per corner)'
  q_mismatch: 'the switches'' mismatch alone: the Monte Carlo''s mean less the mismatch-free differential charge of the same
    edge, which the plain tran deck reads edge by edge (pavo.edges); this sheet''s Monte Carlo prints the differential charge''s
    |mean| + 3 sigma with the sensor''s dC in it (information)'
  q_resolved: 'the plain mc deck''s second pass (its first 10 samples again at reltol 1e-7 against 1e-6): how far the figure
    moves with the simulator''s tolerance, a property of the plain deck this sheet repeats'
pins:
  VDD:
    description: positive supply (the gates' wells and the phases' high level)
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  VSS:
    description: ground
    type: ground
    direction: inout
  VH:
    description: high reference, VR + Vm
    type: signal
    direction: input
  VL:
    description: low reference, VR - Vm
    type: signal
    direction: input
  P1:
    description: 'phase 1 (nmos gates, high = on): VM to VH, VMN to VL'
    type: signal
    direction: input
  P1B:
    description: phase 1 complement (pmos gates)
    type: signal
    direction: input
  P2:
    description: 'phase 2: VM to VL, VMN to VH'
    type: signal
    direction: input
  P2B:
    description: phase 2 complement
    type: signal
    direction: input
  VM:
    description: drive electrode (+Vm square wave)
    type: signal
    direction: output
  VMN:
    description: drive electrode (-Vm square wave)
    type: signal
    direction: output
default_conditions:
  vdd:
    description: supply voltage (the phases' high level)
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
    description: the sense nodes' reset level VR (VH, VL = VR +- 1 V)
    display: VR
    unit: V
    typical: 1.4
  cload:
    description: load on each drive electrode (its wiring, the stator; the tran and mc benches')
    display: CL
    unit: fF
    typical: 200
  c0:
    description: sense capacitance at rest (the sensor model of the tran and mc benches)
    display: C0
    unit: fF
    typical: 20
  dc:
    description: sense capacitance change dC (the sensor model)
    display: dC
    unit: fF
    typical: 1
  cp:
    description: parasitic capacitance of each sense node (the sensor model)
    display: Cp
    unit: fF
    typical: 20
  vm:
    description: modulation amplitude Vm (VH - VR; the ron bench writes it as 1 V, as the plain held.cir)
    display: Vm
    unit: V
    typical: 1
parameters:
  ron:
    display: On-resistance
    description: 'the plain ron deck: phases held, phase 1 then phase 2 (P1/P1B and P2/P2B swapped by alter), in each the
      rise of each drive electrode under a 1 uA test current over 1 uA; the largest of the four gates'
    spec:
      ron:
        display: Ron (largest)
        description: on-resistance of a conducting gate at VH and VL, 1 uA step, the largest
        unit: kOhm
        maximum:
          value: 10
      ron_vh:
        display: Ron to VH
        description: the gates to VH (VM in phase 1, VMN in phase 2), the larger
        unit: kOhm
        typical:
          value: any
      ron_vl:
        display: Ron to VL
        description: the gates to VL (VMN in phase 1, VM in phase 2), the larger
        unit: kOhm
        typical:
          value: any
      idd_static:
        display: Static Idd
        description: DC current drawn from VDD, phase 1 held (junctions)
        unit: nA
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
        - ron_vh
        - ron_vl
        - idd_static
  q_mismatch:
    display: Differential charge (MC)
    description: 'mismatch Monte Carlo as the plain mc deck: setseed mc_seed, then per sample reset and one 0.56 us transient
      of the sensor front end; at each phase''s fall (49.5, 549.5 ns) the sense nodes'' move from 1 ns before to 5 ns after,
      times their 140 fF; per edge |mean|+3 sigma of SP - SN, the worse edge'
    spec:
      q_mis:
        display: q diff abs(mean)+3 sigma
        description: 'differential charge per edge on the sense nodes, |mean| + 3 sigma, the worse edge, the sensor''s dC
          = 1 fF carrying its mean (the q_mismatch row takes the mismatch-free value out: the plain decks)'
        unit: fC
        typical:
          value: any
      q_mean:
        display: q diff mean
        description: the mean of the edge with the larger one
        unit: fC
        typical:
          value: any
      q_sigma:
        display: q diff sigma
        description: the larger sigma of the two edges (sample sigma)
        unit: fC
        typical:
          value: any
      q_cm:
        display: q common mode
        description: common-mode charge per edge
        mean over both edges: null
        unit: fC
        typical:
          value: any
    tool:
      ngspice:
        template: tb_mc.sch
        format: ascii
        suffix: .data
        variables:
        - null
        - q_mis
        - q_mean
        - q_sigma
        - q_cm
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
    tool: magic_area
