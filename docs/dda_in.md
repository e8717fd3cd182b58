# dda_in

noise-optimised first stage of the topology A DDA (nmos pair, pmos diode loads at 2x L, rppd-referenced tail mirror)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| gain | 8.9..11.9 | dB | stage budget of the 40 +-1.5 dB chain | 11.16 (+6%) at fs_3v6_bcs | 11.16 (+6%) at fs_3v6_bcs |
| noise | <= 40 | nV/rtHz | 60 nV/rtHz for the whole chain | 26.05 (+35%) at ss_3v0_wcs | 28.02 (+30%) at ss_3v0_wcs |
| bandwidth | >= 10 | MHz | >= 3 MHz unchopped for the chain | 76.57 (+666%) at ss_3v0_wcs | 71.23 (+612%) at ss_3v0_wcs |
| idd | <= 120 | uA | <= 400 uA for the chain | 77.99 (+35%) at ff_3v6_bcs | 77.99 (+35%) at ff_3v6_bcs |
| offset | <= 15 | mV | <= 200 uV residual after chopping | 10.37 (+31%) at ff_3v6_bcs | 9.876 (+34%) at ff_3v6_bcs |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| noise_zf | zF/rtHz | capacitance resolution: the sensor-referred noise x (2C0+Cp)/(4 Vm), Vm = 1 V | 0.3769 / 0.4037 | 0.3907 / 0.4203 | 0.3652 / 0.3895 |
| noise_node_nv | nV/rtHz | output noise / gain from the sense nodes: lowered by Miller feedback, not the reference | 9.788 / 8.789 | 10.39 / 9.365 | 9.278 / 8.3 |
| gain_oc_db | dB | gain from the sensor's open-circuit voltage v_oc (input divider included) | 2.474 / 0.9424 | 2.367 / 0.8292 | 2.577 / 1.051 |
| offset_mean_mv | mV | offset mean of the Monte Carlo | -0.3101 / 0.3396 | -0.2152 / 0.2792 | -0.3996 / 0.3972 |
| offset_sigma_mv | mV | offset sigma of the Monte Carlo | 3.017 / 2.99 | 2.761 / 2.836 | 3.324 / 3.16 |
| vout_cm | V | output common mode at the operating point | 2.296 / 2.296 | 1.979 / 1.979 | 2.611 / 2.611 |

## Cross-checks

- noise_sum: worst 4.4e-16 (limit 0.01, relative)
- noise_path: worst 4e-06 (limit 0.01, relative)

## Sign-off

- area (bounding box): 1257.7 um2 (24.85 x 50.61 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VDD VSS INP INN OUTP OUTN NB; layout pins VSS NB INN OUTP OUTN INP VDD
- resistors seen by the DRC/LVS decks: 8 of 8 in the schematic
- abstract for placement: [dda_in.lef](dda_in.lef)

![gain and noise](dda_in_gain_noise.png)

## Sizing

`python -m pavo sizing --block dda_in`:

![dda_in_sizing](dda_in_sizing.png)

![dda_in_sizing_current](dda_in_sizing_current.png)

![layout](dda_in_layout.png)

## Engineering reasons of the limits

- **gain**: gain 3.3 (10.4 dB) as in the seed paper attenuates the second stage's noise; +-1.5 dB is the brief's gain tolerance
- **noise**: on the sensor's v_oc, the reference of the brief's system row, the first stage gets 40^2/60^2 = 44 % of the chain's noise power; the rest is left for stage 2 and its aux ports, the reset network beyond the 1 Gohm stand-in, chopper residue and the VGA (revised from 45: the row moved from the loaded sense node (lowered by Miller feedback, blind to the input divider) to the sensor's v_oc; 45 nV/rtHz at the node was 56 % of the chain's power, 40 on v_oc leaves stage 2 room for its aux ports (issue 5))
- **bandwidth**: the stage sits inside a 1 MHz chopper loop: its pole must sit well above the 3rd chopping harmonic and the chain's 3 MHz
- **idd**: its share of the brief's 400 uA; the second stage and output get the most current (seed paper)
- **offset**: before chopping; the chopper and DC loop remove it, but 15 mV x gain must not clip stage 2
- **area**: reported, no limit yet: the area budget is set once topology B is drawn
