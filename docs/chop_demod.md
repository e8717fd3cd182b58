# chop_demod

topology A's passive demodulator at the DDA's outputs: cross-coupled CMOS transmission gates (nmos 2u/0.45, pmos 2.5u/0.4) on clkgen's phases D1/D1B, D2/D2B (seed paper 000: a passive mixer demodulates)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| ron | <= 5 | kOhm | a passive mixer demodulates | 3.607 (+28%) at ss_3v3_typ | 3.607 (+28%) at ss_3v3_typ |
| load | <= 100 | fF | >= 3 MHz unchopped for the chain | 26.59 (+73%) at ss_3v3_typ | 34.45 (+66%) at ss_3v3_typ |
| offset | <= 20 | uV | residual offset <= 200 uV over 40 fixed-seed Monte Carlo runs | 0.3806 (+98%) at ff_3v6_typ | 0.2935 (+99%) at ff_3v6_typ |
| offset_resolved | <= 1 | uV | residual offset <= 200 uV over 40 fixed-seed Monte Carlo runs | 0.001402 (+100%) at fs_3v3_typ | 0.00127 (+100%) at tt_3v3_typ |
| cg | <= 10 | fF | the phases come from one on-chip clock | 7.117 (+29%) at ff_3v0_typ | 8.96 (+10%) at ff_3v0_typ |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| cgac_max_ff | fF | heaviest clock pin from its ac admittance averaged over the swing (second method) | 6.326 / 8.171 | 6.425 / 8.27 | 6.282 / 8.127 |
| ron_lo_kohm | kOhm | on-resistance, inputs at 1.8 V | 1.587 / 1.587 | 3.124 / 3.124 | 1.087 / 1.086 |
| ron_mid_kohm | kOhm | on-resistance, inputs at 2.3 V | 2.872 / 2.872 | 3.395 / 3.394 | 1.474 / 1.474 |
| ron_hi_kohm | kOhm | on-resistance, inputs at 2.8 V | 2.228 / 2.228 | 2.685 / 2.685 | 1.959 / 1.959 |
| ron_ac_kohm | kOhm | on-resistance from the ac bench at 10 MHz | 2.939 / 2.952 | 3.572 / 3.586 | 1.512 / 1.519 |
| bw_mhz | MHz | bandwidth of the DDA model (67 kOhm) through the demodulator into the VGA's 200 fF | 10.54 / 10.18 | 10.52 / 10.17 | 10.67 / 10.28 |
| offset_out_uv | uV | output offset |mean|+3 sigma at the demodulator's output | 4.659 / 3.751 | 4.204 / 3.134 | 5.871 / 4.527 |
| offset_out_sigma_uv | uV | output offset sigma at the demodulator's output | 1.426 / 0.9893 | 1.248 / 0.8107 | 1.86 / 1.26 |
| offset_mean_sensor_uv | uV | offset mean referred to the sensor | -0.02475 / -0.05073 | -0.02987 / -0.04552 | -0.01886 / -0.04845 |
| offset_nom_sensor_uv | uV | offset without mismatch referred to the sensor | 2.6e-10 / -0.04534 | -8.667e-12 / -0.03879 | 1.947e-10 / -0.05041 |

## Cross-checks

- demod_ron: worst 0.06 (limit 0.15, relative)
- demod_cg: worst 0.0073 (limit 0.05, relative)
- demod_load: worst 0.031 (limit 0.1, relative)

## Sign-off

- area (bounding box): 42.2 um2 (5.30 x 7.96 um)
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
- **offset**: the demodulator's share of the 200 uV residual, a tenth: what it leaves is DC after the DC loop and goes straight to the output
- **offset_resolved**: a few uV read from a transient carry the simulator's integration error (about 1 uV per sample at the default reltol 1e-3): 5 % of the offset row's 20 uV, so that a tighter tolerance could not move its verdict
- **cg**: as chop_mod's cg row: clkgen's 20 fF per output less 10 fF of wiring
- **area**: reported: the front end's area row holds the sum
