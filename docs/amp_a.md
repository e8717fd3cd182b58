# amp_a

topology A's amplifier: the dda with its DC-offset servo (offset_loop) closed around it through AUX1, one hierarchical cell (XDDA, XOL)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| gain | 29.5..32.5 | dB | 40 +-1.5 dB for the chain at the 40 dB setting | 32.29 (+1%) at fs_3v6_wcs | 29.69 (+1%) at sf_3v0_bcs |
| gain_dev | <= 0.1 | dB | 40 +-1.5 dB (the servo must not move the modulated signal) | 0.02262 (+77%) at ff_3v0_bcs | 0.01191 (+88%) at fs_3v0_bcs |
| hp | 20..150 | kHz | lecture: the offset loop's corner about 50 kHz | 70.65 (+53%) at ff_3v6_bcs | 30.13 (+51%) at ss_3v0_wcs |
| bandwidth | >= 6 | MHz | >= 3 MHz unchopped for the chain | 8.921 (+49%) at ss_3v0_wcs | 7.87 (+31%) at ss_3v0_wcs |
| k2 | -31..-20 | dB | sensor-offset attenuation > 26 dB (stretch) | -27.05 (+13%) at fs_3v6_bcs | -27.03 (+13%) at fs_3v6_bcs |
| loop_pm | >= 45 | deg | loop stability: phase margin >= 45 deg or no peaking above 1 dB | 89.91 (+100%) at ff_3v6_bcs | 90.01 (+100%) at ff_3v6_bcs |
| offset_out | <= 50 | mV | <= 200 uV residual after chopping | 25.13 (+50%) at ff_3v6_wcs | 25.08 (+50%) at ff_3v6_wcs |
| noise | <= 45 | nV/rtHz | <= 60 nV/rtHz for the whole chain | 29.4 (+35%) at ss_3v0_wcs | 32.24 (+28%) at ss_3v0_wcs |
| cm_err | <= 50 | mV | common-mode feedback (no figure) | 12.27 (+75%) at ss_3v0_bcs | 12.22 (+76%) at ss_3v0_bcs |
| idd | <= 250 | uA | <= 400 uA for the chain | 217.7 (+13%) at ff_3v6_bcs | 217.4 (+13%) at ff_3v6_bcs |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| noise_zf | zF/rtHz | capacitance resolution: the sensor-referred noise x (2C0+Cp)/(4 Vm), Vm = 1 V | 0.42 / 0.4579 | 0.441 / 0.4836 | 0.4023 / 0.4363 |
| noise_node_nv | nV/rtHz | output noise / gain from the sense nodes: lowered by Miller feedback, not the reference | 10.91 / 10.02 | 11.73 / 10.82 | 10.22 / 9.339 |
| offset_mean_mv | mV | offset mean of the Monte Carlo | 0.5004 / -0.2993 | 0.5489 / -0.3287 | 0.4076 / -0.2626 |
| offset_sigma_mv | mV | offset sigma of the Monte Carlo | 6.544 / 6.639 | 6.721 / 6.779 | 6.035 / 6.174 |
| vout_cm | V | output common mode at the operating point | 2.282 / 2.282 | 1.966 / 1.966 | 2.597 / 2.597 |
| gain_max_db | dB | maximum of the closed-loop response | 31.09 / 31.05 | 30.18 / 30.15 | 31.85 / 31.81 |
| loop_fu_khz | kHz | servo loop crossover frequency | 45.34 / 44.49 | 30.68 / 30.16 | 70.79 / 69.35 |
| loop_t0_db | dB | servo loop gain at 0.1 Hz | 49.5 / 49.14 | 49.53 / 49.17 | 49.52 / 49.14 |
| loop_pm_v_deg | deg | servo phase margin from the voltage injection alone | 90.98 / 91.18 | 90.92 / 91.1 | 91.02 / 91.23 |
| loop_peak |  | servo sensitivity peak max|1/(1+T)| | 1.003 / 1.002 | 1.002 / 1.001 | 1.004 / 1.003 |
| loop_t1m |  | |T| of the servo loop at 1 MHz | 0.04524 / 0.04451 | 0.03063 / 0.03026 | 0.07063 / 0.06924 |

## Against the brief's system rows

The block's own figures (worst corner over the form's corners) beside the system row they stand for, with the margin against the system row; the system rows themselves are held by the whole front end (`make unmet`).

| system row | brief | block row | worst sch | worst pex | note |
|---|---|---|---|---|---|
| gain_40db | 40 +-1.5 dB | gain | 32.29 dB (-16%) at fs_3v6_wcs | 29.69 dB (-23%) at sf_3v0_bcs | the DDA's 31 dB: the VGA adds its ~9 dB |
| noise_1mhz | <= 60 nV/rtHz | noise | 29.4 nV/rtHz (+51%) at ss_3v0_wcs | 32.24 nV/rtHz (+46%) at ss_3v0_wcs | unchopped, .noise at 1 MHz; the chopped figure waits for front_a |
| bw_unchopped | >= 3 MHz | bandwidth | 8.921 MHz (+197%) at ss_3v0_wcs | 7.87 MHz (+162%) at ss_3v0_wcs | amp_a alone; the VGA's pole comes later |
| idd_total | <= 400 uA | idd | 217.7 uA (+46%) at ff_3v6_bcs | 217.4 uA (+46%) at ff_3v6_bcs | DDA and servo; clocks, switches and VGA come later |
| area_total | <= 0.08 mm2 | area | 0.005826 mm2 (+93%) | - | DDA, servo and its capacitor; the VGA comes later |

**offset_out against dda.offset_out**: the dda's open-loop output offset over amp_a's closed-loop one (40 runs each, seed 11): the servo's suppression

| corner | view | dda.offset_out | amp_a.offset_out | ratio | dB |
|---|---|---|---|---|---|
| tt_3v3_typ | sch | 267.9 mV | 20.13 mV | 13.3 | 22.5 |
| ss_3v0_wcs | sch | 201.3 mV | 20.71 mV | 9.72 | 19.8 |
| ff_3v6_bcs | sch | 349.7 mV | 18.51 mV | 18.9 | 25.5 |
| tt_3v3_typ | pex | 303.3 mV | 20.22 mV | 15 | 23.5 |
| ss_3v0_wcs | pex | 264 mV | 20.67 mV | 12.8 | 22.1 |
| ff_3v6_bcs | pex | 345.1 mV | 18.79 mV | 18.4 | 25.3 |

## Cross-checks

- noise_sum: worst 7.3e-16 (limit 0.01, relative)
- noise_path: worst 3.6e-06 (limit 0.01, relative)
- hp_fu: worst 0.0047 (limit 0.05, relative)
- t1m: worst 0.006 (limit 0.1, relative)

## Sign-off

- area (bounding box): 5825.8 um2 (58.93 x 98.86 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VDD VSS INP INN OUTP OUTN A2P A2N NB VCM; layout pins VDD VSS INP INN OUTP OUTN A2P A2N VCM NB
- resistors seen by the DRC/LVS decks: 28 of 28 in the schematic
- abstract for placement: [amp_a.lef](amp_a.lef)

![gain and noise](amp_a_gain_noise.png)

![amp_a_ac](amp_a_ac.png)

![amp_a_loop](amp_a_loop.png)

![layout](amp_a_layout.png)

## Engineering reasons of the limits

- **gain**: the dda's gain row, held with the servo closed: the chopped signal sees the DDA's gain untouched
- **gain_dev**: the issue's figure: the modulated signal passes the servo untouched; 0.1 dB is 7 % of the chain's 1.5 dB tolerance
- **hp**: max 150 kHz: a first-order corner stays 0.1 dB off at 1 MHz; min 20 kHz: the loop's time constant (8 us) stays under the 16-clock reset period, so each reset's step decays before the next
- **bandwidth**: the dda's bandwidth row, held with the servo closed
- **k2**: the dda's k2 row: the injection port must still work with the servo closed
- **loop_pm**: the issue's figure: 45 degrees keeps the closed-loop peaking under 2.5 dB and the reset steps free of ringing
- **offset_out**: what the demodulator and VGA can take: the DDA's output swing budget (dda swing row, 0.4 V) holds 0.35 V of signal and 0.05 V of offset; the demodulator turns the offset into a 1 MHz square wave the VGA must pass unclipped
- **noise**: the dda's noise row: at 1 MHz the servo's noise is integrated down by f_int/1 MHz and must add nothing visible
- **cm_err**: the dda's cm_err row, with the servo's outputs on AUX1
- **idd**: the dda's 240 uA and the servo's 10 uA
- **area**: reported against the brief's system row: the DDA, the servo and its capacitor
