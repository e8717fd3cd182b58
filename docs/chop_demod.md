# chop_demod

topology A's passive demodulator at the DDA's outputs: cross-coupled CMOS transmission gates (nmos 2u/0.45, pmos 4u/0.4) on clkgen's phases D1/D1B, D2/D2B (seed paper 000: a passive mixer demodulates)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| ron | <= 5 | kOhm | a passive mixer demodulates | 2.399 (+52%) at ss_3v0_typ | 2.399 (+52%) at ss_3v0_typ |
| load | <= 100 | fF | >= 3 MHz unchopped for the chain | 28.91 (+71%) at fs_3v3_typ | 38.35 (+62%) at fs_3v3_typ |
| offset | <= 20 | uV | residual offset <= 200 uV over 40 fixed-seed Monte Carlo runs | 0.7003 (+96%) at ff_3v0_typ | 0.7649 (+96%) at ss_3v6_typ |
| cg | <= 10 | fF | the phases come from one on-chip clock | 3.792 (+62%) at ff_3v0_typ | 4.846 (+52%) at ff_3v0_typ |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| ron_lo_kohm | kOhm | on-resistance, inputs at 1.8 V | 1.371 / 1.371 | 2.399 / 2.399 | 0.9767 / 0.9767 |
| ron_mid_kohm | kOhm | on-resistance, inputs at 2.3 V | 1.881 / 1.881 | 2.17 / 2.17 | 1.14 / 1.14 |
| ron_hi_kohm | kOhm | on-resistance, inputs at 2.8 V | 1.425 / 1.425 | 1.712 / 1.712 | 1.259 / 1.256 |
| ron_ac_kohm | kOhm | on-resistance from the ac bench at 10 MHz | 1.976 / 1.986 | 2.315 / 2.325 | 1.195 / 1.202 |
| bw_mhz | MHz | bandwidth of the DDA model (67 kOhm) through the demodulator into the VGA's 200 fF | 10.41 / 9.992 | 10.42 / 10.02 | 10.45 / 10.02 |
| offset_out_uv | uV | output offset |mean|+3 sigma at the demodulator's output | 6.95 / 5.312 | 8.042 / 6.765 | 7.403 / 6.296 |
| offset_out_sigma_uv | uV | output offset sigma at the demodulator's output | 2.117 / 1.481 | 2.405 / 1.937 | 2.408 / 1.795 |
| offset_mean_sensor_uv | uV | offset mean referred to the sensor | -0.0389 / -0.05638 | -0.05354 / -0.06189 | -0.01168 / -0.0591 |
| offset_nom_sensor_uv | uV | offset without mismatch referred to the sensor | -1.434e-09 / -0.05154 | -1.217e-09 / -0.04333 | -1.155e-09 / -0.05804 |

## Cross-checks

- demod_ron: worst 0.076 (limit 0.15, relative)

## Sign-off

- area (bounding box): 50.1 um2 (5.30 x 9.46 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins INP INN D1 D1B D2 D2B VDD VSS OUTP OUTN; layout pins VDD D1B D2B D2 D1 VSS OUTP OUTN INN INP
- resistors seen by the DRC/LVS decks: 0 of 0 in the schematic
- abstract for placement: [chop_demod.lef](chop_demod.lef)

![chop_demod_ac](chop_demod_ac.png)

![chop_demod_edges](chop_demod_edges.png)

![layout](chop_demod_layout.png)

## Engineering reasons of the limits

- **ron**: into the VGA's 200 fF, 5 kOhm is a 1 ns time constant, 5 % of the DDA's own (67 kOhm x 300 fF): it costs the DDA what 15 fF would, a sixth of the demodulator's share (the load row)
- **load**: the dda's and amp_a's bandwidth rows are held into 300 fF per output for the demodulator and the VGA's input: the VGA takes 200 fF, the demodulator the other 100
- **offset**: the demodulator's share of the 200 uV residual, a tenth: what it leaves is DC after the DC loop and goes straight to the output; one gate of a pair drawn 4x wide (the brief's planted fault) must fail here
- **cg**: as chop_mod's cg row: clkgen's 20 fF per output less 10 fF of wiring
- **area**: reported: the front end's area row holds the sum
