# dda

topology A's two-stage differential difference amplifier: dda_in, then a main pair and two auxiliary pairs summed into pmos cascode loads, gain set by rppd resistors, CMFB to a replica of stage 1's load (one bias generator, dda_in's NB)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| gain | 29.5..32.5 | dB | 40 +-1.5 dB for the chain at the 40 dB setting | 32.28 (+1%) at fs_3v6_wcs | 29.7 (+1%) at sf_3v0_bcs |
| k1 | -28..-24 | dB | a DC-offset loop with a low-gm gm-C filter (no figure) | -27.41 (+2%) at fs_3v6_bcs | -27.39 (+2%) at fs_3v6_bcs |
| k2 | -31..-20 | dB | sensor-offset attenuation > 26 dB (stretch) | -27.05 (+13%) at fs_3v6_bcs | -27.03 (+13%) at fs_3v6_bcs |
| aux1_range | >= 0.55 | V | a DC-offset loop with a low-gm gm-C filter (no figure) | 0.6844 (+24%) at ss_3v0_bcs | 0.6845 (+24%) at ss_3v0_bcs |
| bandwidth | >= 6 | MHz | >= 3 MHz unchopped for the chain | 9.389 (+56%) at ss_3v0_wcs | 8.576 (+43%) at ss_3v0_wcs |
| noise | <= 45 | nV/rtHz | <= 60 nV/rtHz for the whole chain | 29.37 (+35%) at ss_3v0_wcs | 32.28 (+28%) at ss_3v0_wcs |
| swing | >= 0.4 | V | the largest signal at the 40 dB setting plus the residual offset | 0.4366 (+9%) at ss_3v0_wcs | 0.4355 (+9%) at ss_3v0_wcs |
| cm_err | <= 50 | mV | common-mode feedback (no figure) | 12.28 (+75%) at ss_3v0_bcs | 12.23 (+76%) at ss_3v0_bcs |
| cm_pm | >= 45 | deg | a stable CMFB (no figure) | 54.29 (+21%) at ff_3v6_wcs | 53.96 (+20%) at ff_3v6_wcs |
| offset_out | <= 600 | mV | <= 200 uV residual after chopping and the DC loop | 363.5 (+39%) at ff_3v6_wcs | 361.4 (+40%) at ff_3v6_wcs |
| idd | <= 240 | uA | <= 400 uA for the chain | 215.6 (+10%) at ff_3v6_bcs | 215.3 (+10%) at ff_3v6_bcs |
| psrr_1k | report | dB | PSRR, measured and printed | 49.98 .. 53.01 | 53.18 .. 55.58 |
| psrr_1m | report | dB | PSRR, measured and printed | 49.99 .. 53.03 | 53.21 .. 55.6 |
| cmrr_1k | report | dB | CMRR, measured and printed | 56.15 .. 58.44 | 63.49 .. 65.7 |
| cmrr_1m | report | dB | CMRR, measured and printed | 56.15 .. 58.43 | 63.48 .. 65.69 |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| noise_zf | zF/rtHz | capacitance resolution: the sensor-referred noise x (2C0+Cp)/(4 Vm), Vm = 1 V | 0.4194 / 0.4582 | 0.4405 / 0.4842 | 0.4015 / 0.4362 |
| noise_node_nv | nV/rtHz | output noise / gain from the sense nodes: lowered by Miller feedback, not the reference | 10.89 / 9.997 | 11.72 / 10.81 | 10.2 / 9.313 |
| offset_mean_mv | mV | offset mean of the Monte Carlo | -3.56 / 26.74 | -1.177 / 24.49 | -6.225 / 28.74 |
| offset_sigma_mv | mV | offset sigma of the Monte Carlo | 88.11 / 92.19 | 66.71 / 79.84 | 114.5 / 105.4 |
| vout_cm | V | output common mode at the operating point | 2.282 / 2.282 | 1.966 / 1.966 | 2.597 / 2.597 |
| cm_fu_mhz | MHz | CM loop crossover frequency | 13.42 / 12.29 | 11.28 / 10.32 | 15.83 / 14.5 |
| cm_t0_db | dB | CM loop gain at 0.1 Hz | 53.69 / 53.64 | 54.7 / 54.65 | 52.27 / 52.22 |
| cm_pm_v_deg | deg | CM phase margin from the voltage injection alone (Tian's form corrects its loading) | 59.34 / 59.25 | 61.05 / 60.92 | 57.64 / 57.57 |
| cm_peak_tian |  | CM sensitivity peak max|1/(1+T)| from the loop gain | 1.479 / 1.485 | 1.442 / 1.448 | 1.519 / 1.523 |
| cm_peak_inj |  | the same from a CM current injection, loop closed | 1.367 / 1.368 | 1.336 / 1.334 | 1.401 / 1.401 |
| cm_t0_dc |  | CM loop gain from two DC operating points (the cm_t0 cross-check) | 487.8 / 484.9 | 546.6 / 543.3 | 415.5 / 413.1 |
| offset_in_mv | mV | input-referred offset |mean|+3 sigma (output offset over each sample's gain) | 7.472 / 8.516 | 6.226 / 8.239 | 8.943 / 8.867 |
| cm_err3s_mv | mV | output CM error |mean|+3 sigma over the Monte Carlo | 53.28 / 58.18 | 54.77 / 59.59 | 51.74 / 56.66 |
| gain_lf_db | dB | differential gain at 10 kHz | 31.11 / 31.09 | 30.19 / 30.18 | 31.87 / 31.85 |
| swing_pos_v | V | 1 % compression point, positive output | 0.4983 / 0.497 | 0.4366 / 0.4355 | 0.5436 / 0.5423 |
| swing_neg_v | V | 1 % compression point, negative output | -0.4984 / -0.4971 | -0.4366 / -0.4355 | -0.5437 / -0.5424 |

## Cross-checks

- noise_sum: worst 7.4e-16 (limit 0.01, relative)
- noise_path: worst 3.6e-06 (limit 0.01, relative)
- gain_dc: worst 5.6e-05 (limit 0.03, relative)
- cm_peak: worst 0.081 (limit 0.15, relative)
- cm_t0: worst 0.011 (limit 0.05, relative)
- rr_dc: worst 0.88 (limit 0.05, relative)

## Sign-off

- area (bounding box): 3125.9 um2 (58.93 x 53.05 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VDD VSS INP INN OUTP OUTN A1P A1N A2P A2N NB VCM; layout pins VSS NB INN OUTP A2P OUTN A2N INP VCM A1N A1P VDD
- resistors seen by the DRC/LVS decks: 12 of 12 in the schematic
- abstract for placement: [dda.lef](dda.lef)

![gain and noise](dda_gain_noise.png)

![dda_cmloop](dda_cmloop.png)

![dda_ac](dda_ac.png)

![dda_swing](dda_swing.png)

![layout](dda_layout.png)

## Engineering reasons of the limits

- **gain**: the DDA takes 31 dB of the chain's 40 (stage 1 x3.4 as the seed paper, stage 2 x10.5, inside the lecture's 10-20), the VGA ~9 dB as a capacitor ratio; the chain's +-1.5 dB is the DDA's, since the VGA's gain does not move over corners
- **k1**: out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]; k1 >= 0.04: the offset servo's output range (0.6 V, offset_loop out_range) through k1 must reach past the DDA's offset (the reach itself is the aux1_range row); k1 <= 0.063: the aux pair's noise referred to the input and the servo's high-pass corner grow with k1
- **k2**: k2 >= 0.028: a 1 V injection cancels 1 fF of sensor mismatch (67 mV of v_oc, 29 mV at the sense nodes) through the switched attenuator; k2 <= 0.1 keeps the injection path's noise below a third of the input's
- **aux1_range**: the offset servo cancels no more output offset than the AUX1 pair's tail current times the load: 0.55 V is the DDA's worst open-loop offset (410 mV, |mean|+3 sigma over 45 corners) plus a third. Added in issue 7: with the half-unit tail of issue 6 the reach was 0.23-0.30 V and amp_a's Monte Carlo found the servo saturated in a 3-sigma sample
- **bandwidth**: with the VGA's pole also at >= 6 MHz the chain keeps >= 3.9 MHz (two poles), and the 1 MHz square wave's third harmonic passes at -1 dB
- **noise**: stage 1 holds 40 (dda_in), stage 2 and its aux ports add 20.6 in power (45^2 - 40^2); the DDA takes 56 % of the chain's noise power, leaving 44 % to the reset network beyond the 1 Gohm stand-in, chopper residue, the demodulator and the VGA
- **swing**: the chain's full scale is 1 V differential peak at its output at the 40 dB setting: 1 V over the VGA's ~9 dB is 0.35 V at the DDA output, plus 0.05 V of offset left by the DC loop (its own transconductor's offset appears at the output)
- **cm_err**: VCM sits at stage 1's output level, so the main pair runs at Vgd ~ 0 and the pmos cascodes keep 1 V; 50 mV is an eighth of the 0.2 V each output swings
- **cm_pm**: 45 degrees: the CM step settles with under 25 % overshoot and the CM sensitivity peaks below 2.5 dB, so chopper edges do not ring the output level
- **offset_out**: the DC servo cancels it through AUX1, whose reach is the aux1_range row (>= 0.55 V); 600 mV was written against the servo's output range, which the AUX1 pair's saturation undercut (issue 7): the reach row now holds the margin
- **idd**: 60 % of the chain's 400 uA, most of it in the two stages (seed paper: a large part to the output stage for bandwidth); 160 uA are left for the offset loop, the VGA, the clocks and the switches' drivers
- **psrr_1k**: the brief's stretch row, no figure given: baseband, where chopping does not help
- **psrr_1m**: the brief's stretch row: at the chopping frequency supply ripple is demodulated into the band
- **cmrr_1k**: the brief's stretch row, no figure given
- **cmrr_1m**: the brief's stretch row, no figure given
- **area**: reported: the offset loop's capacitor will dominate the brief's area row
