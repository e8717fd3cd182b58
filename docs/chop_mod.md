# chop_mod

topology A's passive modulator: four CMOS transmission gates (nmos 1.5u/0.45, pmos 2.5u/0.4) switch the sensor's two drive electrodes VM, VMN between VH and VL (VR +- Vm) on clkgen's phases P1/P1B, P2/P2B (seed paper 000: square-wave modulation, large CMOS transmission gates)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| ron | <= 10 | kOhm | large CMOS transmission gates as the switches | 3.408 (+66%) at ss_3v3_typ | 3.408 (+66%) at ss_3v3_typ |
| settle | <= 25 | ns | square-wave modulation at 1 MHz | 5.94 (+76%) at ss_3v3_typ | 5.963 (+76%) at ss_3v3_typ |
| q_sense | <= 1 | fC | large CMOS transmission gates; the modulation is interlocked with the reset | 0.07519 (+92%) at fs_3v6_typ | 0.0711 (+93%) at sf_3v0_typ |
| q_mismatch | <= 0.1 | fC | residual offset <= 200 uV; the offset bench uses mismatch Monte Carlo on switches and pairs | 0.0009473 (+99%) at ff_3v6_typ | 0.0008866 (+99%) at sf_3v3_typ |
| q_resolved | <= 0.005 | fC | the offset bench uses mismatch Monte Carlo on switches and pairs | 0.0001629 (+97%) at tt_3v0_typ | 0.0002392 (+95%) at sf_3v3_typ |
| cg | <= 10 | fF | the phases come from one on-chip clock | 5.772 (+42%) at ff_3v0_typ | 7.937 (+21%) at ff_3v0_typ |
| idd | <= 5 | uA | <= 400 uA for the chain | 0.984 (+80%) at ff_3v0_typ | 0.9882 (+80%) at ff_3v3_typ |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| ron_vh_kohm | kOhm | on-resistance of the gates to VH | 2.83 / 2.83 | 3.195 / 3.195 | 1.802 / 1.802 |
| cgac_max_ff | fF | heaviest clock pin from its ac admittance averaged over the swing (second method) | 5.277 / 7.443 | 5.317 / 7.483 | 5.271 / 7.437 |
| ron_vl_kohm | kOhm | on-resistance of the gates to VL | 1.086 / 1.086 | 1.255 / 1.255 | 0.951 / 0.951 |
| c_e_ff | fF | what each electrode drives, from the supply current (4 f Vm C_e) | 245.5 / 246.3 | 246 / 246.8 | 244.4 / 246 |
| qcm_mean_fc | fC | common-mode charge per edge on the sense nodes, Monte Carlo mean | 0.001827 / 0.0103 | 0.01829 / 0.02626 | -0.02786 / -0.0189 |
| qdiff_mean_fc | fC | differential charge per edge, Monte Carlo mean (the sensor's dC = 1 fF carries it) | 0.0343 / 0.03436 | 0.0322 / 0.03222 | 0.0346 / 0.03471 |
| qdiff_sigma_fc | fC | differential charge per edge, Monte Carlo sigma (the switches' mismatch) | 0.0002718 / 0.0002097 | 0.0002445 / 0.0002162 | 0.000306 / 0.0002257 |
| dvm_p1_mv | mV | VM's move in the gap after P1 falls (its gate to VH injecting) | 8.637 / 8.837 | 8.524 / 8.705 | 7.97 / 8.191 |
| dvmn_p1_mv | mV | VMN's move in the gap after P1 falls (its gate to VL injecting) | -8.525 / -8.313 | -7.591 / -7.386 | -9.344 / -9.129 |
| idd_static_na | nA | static supply current (junctions) | 0.0002778 / 0.0002762 | 8.136e-06 / 6.802e-06 | 0.01127 / 0.01127 |

## Cross-checks

- mod_q: worst 0.00083 (limit 0.02, relative)
- mod_idd: worst 0.052 (limit 0.2, relative)
- mod_settle: worst 0.17 (limit 0.3, relative)
- mod_cg: worst 0.005 (limit 0.05, relative)
- mod_qmis: worst 0.21 (limit 0.3, relative)

## Sign-off

- area (bounding box): 55.1 um2 (5.70 x 9.67 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VH VL P1 P1B P2 P2B VDD VSS VM VMN; layout pins VSS P1 P2 VM VMN VDD VH VL P1B P2B
- resistors seen by the DRC/LVS decks: 0 of 0 in the schematic
- abstract for placement: [chop_mod.lef](chop_mod.lef)

![chop_mod_edges](chop_mod_edges.png)

![chop_mod_tran](chop_mod_tran.png)

![layout](chop_mod_layout.png)

## Engineering reasons of the limits

- **ron**: through 10 kOhm an electrode's 250 fF (its own 200 fF and the sensor) settles 0.1 % in 17 ns, inside the settle row's 25 ns; the gates are drawn 5-10x below it so that an electrode's parasitic, an estimate until front_a is drawn, may be several times larger
- **settle**: 5 % of the 500 ns half period: the sense nodes carry the settled square wave for 95 % of each half, and the DDA (about 10 MHz) has settled it before the demodulator's next edge
- **q_sense**: mostly common mode: 1 fC is 7 mV on the 140 fF node for the gap (<= 20 ns, clkgen) and the settling, a tenth of the DDA input pair's common-mode room; it returns when the incoming gate re-drives the electrode
- **q_mismatch**: with a balanced bridge the electrodes' injection reaches the two sense nodes alike: what is differential scales with the sensor's dC (2 dC x the electrodes' difference) and alternates with the phase, as the signal does; the switches' designed asymmetry (VM's gate to VH, VMN's to VL) is taken out with the mismatch-free value, so the row holds their mismatch; 0.1 fC held for the gap is under 0.2 % of the 8 fC a 1 fF signal moves per edge
- **q_resolved**: a figure read from a transient carries the simulator's integration error: 5 % of the q_mismatch limit, so that a tighter tolerance could not move its verdict
- **cg**: clkgen's rows are held into 20 fF per output (its cload): 10 fF of gates leaves 10 fF for the wiring
- **idd**: 4 f Vm C_e = 1 uA for the electrodes' 250 fF; 5 uA leaves room for an electrode parasitic five times the estimate, a few % of what amp_a leaves (150 uA) for the VGA, the clock and the switches
- **area**: reported: the front end's area row holds the sum
