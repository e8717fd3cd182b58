# chop_mod

topology A's passive modulator: four CMOS transmission gates (nmos 2u/0.45, pmos 4u/0.4) switch the sensor's two drive electrodes VM, VMN between VH and VL (VR +- Vm) on clkgen's phases P1/P1B, P2/P2B (seed paper 000: square-wave modulation, large CMOS transmission gates)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| ron | <= 10 | kOhm | large CMOS transmission gates as the switches | 2.179 (+78%) at ss_3v3_typ | 2.179 (+78%) at ss_3v3_typ |
| settle | <= 25 | ns | square-wave modulation at 1 MHz | 4.003 (+84%) at ss_3v3_typ | 4.019 (+84%) at ss_3v3_typ |
| q_sense | <= 1 | fC | large CMOS transmission gates; the modulation is interlocked with the reset | 0.1821 (+82%) at sf_3v0_typ | 0.1974 (+80%) at sf_3v0_typ |
| q_mismatch | <= 0.1 | fC | residual offset <= 200 uV; the offset bench uses mismatch Monte Carlo on switches and pairs | 0.05154 (+48%) at ff_3v3_typ | 0.05133 (+49%) at ff_3v3_typ |
| cg | <= 10 | fF | the phases come from one on-chip clock | 3.79 (+62%) at ff_3v6_typ | 4.907 (+51%) at ff_3v0_typ |
| idd | <= 5 | uA | <= 400 uA for the chain | 0.9892 (+80%) at ss_3v0_typ | 0.9935 (+80%) at ss_3v0_typ |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| ron_vh_kohm | kOhm | on-resistance of the gates to VH | 1.813 / 1.813 | 2.041 / 2.041 | 1.203 / 1.203 |
| ron_vl_kohm | kOhm | on-resistance of the gates to VL | 0.8038 / 0.8037 | 0.9284 / 0.9285 | 0.7048 / 0.7048 |
| c_e_ff | fF | what each electrode drives, from the supply current (4 f Vm C_e) | 245.9 / 247.1 | 247.3 / 248.4 | 244 / 245.3 |
| qcm_mean_fc | fC | common-mode charge per edge on the sense nodes, Monte Carlo mean | 0.1107 / 0.1279 | 0.1249 / 0.1411 | 0.08862 / 0.1065 |
| qdiff_mean_fc | fC | differential charge per edge, Monte Carlo mean (the sensor's dC = 1 fF carries it) | 0.04743 / 0.0474 | 0.04459 / 0.04451 | 0.04796 / 0.04803 |
| qdiff_sigma_fc | fC | differential charge per edge, Monte Carlo sigma (the switches' mismatch) | 0.0003704 / 0.0003545 | 0.0003573 / 0.0003458 | 0.0003869 / 0.0003738 |
| dvm_p1_mv | mV | VM's move in the gap after P1 falls (its gate to VH injecting) | 14.67 / 15.1 | 14.17 / 14.56 | 14.26 / 14.73 |
| dvmn_p1_mv | mV | VMN's move in the gap after P1 falls (its gate to VL injecting) | -9.025 / -8.615 | -8.107 / -7.704 | -9.764 / -9.353 |
| idd_static_na | nA | static supply current (junctions) | 0.05654 / 0.05654 | 0.05101 / 0.05101 | 0.07923 / 0.07923 |

## Cross-checks

- mod_q: worst 4.2e-05 (limit 0.02, relative)
- mod_idd: worst 0.057 (limit 0.2, relative)
- mod_settle: worst 0.11 (limit 0.3, relative)

## Sign-off

- area (bounding box): 66.5 um2 (5.70 x 11.67 um)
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
- **q_mismatch**: with a balanced bridge the electrodes' injection reaches the two sense nodes alike: what is differential scales with the sensor's dC (2 dC x the electrodes' difference) and alternates with the phase, as the signal does; 0.1 fC held for the gap is under 0.2 % of the 8 fC a 1 fF signal moves per edge
- **cg**: clkgen's rows are held into 20 fF per output (its cload): 10 fF of gates leaves 10 fF for the wiring
- **idd**: 4 f Vm C_e = 1 uA for the electrodes' 250 fF; 5 uA leaves room for an electrode parasitic five times the estimate, a few % of what amp_a leaves (150 uA) for the VGA, the clock and the switches
- **area**: reported: the front end's area row holds the sum
