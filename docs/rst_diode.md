# rst_diode

topology A's reset of the sense nodes: one hv pMOS 0.5u/0.4 per node, each in an n-well of its own with its body at its source, the reset level VR; gate RSTB from clkgen (seed paper 000: low-leakage pMOS diodes as the bias reset switches)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| leak | <= 100 | fA | low-leakage pMOS diodes as the bias reset switches | 1.936 (+98%) at ff_3v6_typ | 1.936 (+98%) at ff_3v6_typ |
| leak_hot | <= 100 | fA | low-leakage pMOS diodes; the shot noise of bias leakage current is one of the noise floor's terms (seed paper) | 16.07 (+84%) at ff_3v6_typ | 16.07 (+84%) at ff_3v6_typ |
| droop | <= 1 | % | periodic reset of the sensing nodes every 16 clocks | 0.01283 (+99%) at ff_3v6_typ | 0.01282 (+99%) at ff_3v6_typ |
| settle | <= 100 | ns | the sensing nodes reset to a DC level | 20.35 (+80%) at ss_3v6_typ | 20.36 (+80%) at ss_3v6_typ |
| kickback | <= 2 | fC | the kickback from reset is shown in a transient | 0.6841 (+66%) at ff_3v6_typ | 0.7057 (+65%) at ff_3v6_typ |
| noise | >= 1 | Gohm | <= 60 nV/rtHz; shot noise of bias leakage current (seed paper) | 72.1 (+7110%) at ss_3v0_typ | 72.14 (+7114%) at ss_3v0_typ |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| leak_hot_pos_fa | fA | leakage at 85 C, node 50 mV above VR | 9.729 / 9.729 | 9.091 / 9.091 | 16.07 / 16.07 |
| leak_hot_neg_fa | fA | leakage at 85 C, node 50 mV below VR | 5.433 / 5.433 | 4.991 / 4.991 | 13.07 / 13.07 |
| droop_uv | uV | droop over 16 us at 85 C from 50 mV off VR | 1.109 / 1.109 | 1.036 / 1.036 | 1.832 / 1.832 |
| droop_hand_pct | % | the same from the leakage by hand (I T / C over 14.3 mV) | 0.007783 / 0.007783 | 0.007273 / 0.007273 | 0.01285 / 0.01285 |
| vn_ktc_uv | uV | kT/C the release samples (node noise, switch on, integrated) | 172.2 / 172.2 | 172.2 / 172.2 | 172.2 / 172.2 |
| req_ktc_gohm | Gohm | equivalent shunt of the held kT/C sample, 1 MHz +- 1 kHz, the demodulator's 15 us window | 72.18 / 72.22 | 72.18 / 72.22 | 72.19 / 72.22 |
| req_fft_dem_gohm | Gohm | the same from the transient's FFT (64 random resets, scaled to kT/C) | 22.34 / 57.56 | 18.91 / 13.8 | 126 / 536.5 |
| req_fft_old_gohm | Gohm | the same through the frame before issue 27 (31 half periods, 15.5 us) | 0.02832 / 0.1219 | 0.02943 / 0.02082 | 0.1892 / 0.7725 |
| req_fft_hold_gohm | Gohm | the same through the whole 15.75 us hold (no window) | 0.05746 / 0.246 | 0.05964 / 0.04221 | 0.3834 / 1.566 |
| hold_sigma_uv | uV | spread of the transient's held samples (1 mV rms at the reset level) | 763.8 / 824.9 | 754.3 / 787.3 | 778.4 / 757.4 |
| req_shot_gohm | Gohm | equivalent shunt of the off switch's own noise at 1 MHz | 7.458e+04 / 7.465e+04 | 6.396e+04 / 6.403e+04 | 8.808e+04 / 8.817e+04 |
| vn_shot_nv | nV/rtHz | the off switch's noise on the node at 1 MHz, 27 C | 0.01476 / 0.01475 | 0.01594 / 0.01593 | 0.01358 / 0.01357 |
| ron_on_kohm | kOhm | the switch's on-resistance about VR, 27 C | 18.75 / 18.75 | 22.36 / 22.36 | 15.72 / 15.72 |
| settle_hand_ns | ns | settling by hand: Ron x 140 fF x ln(50 mV / 0.1 mV) + half the gate's edge | 16.81 / 16.81 | 19.95 / 19.95 | 14.18 / 14.18 |
| kick_q_sp_fc | fC | the kick at release as the charge the switch pushes into SP | 0.6006 / 0.6204 | 0.5233 / 0.5414 | 0.6841 / 0.7057 |

## Cross-checks

- rst_droop: worst 0.0028 (limit 0.05, relative)
- rst_ktc: worst 0.0011 (limit 0.02, relative)
- rst_held: worst 0.093 (limit 0.3, relative)
- rst_kick: worst 0.00019 (limit 0.05, relative)
- rst_settle: worst 0.021 (limit 0.3, relative)

## Sign-off

- area (bounding box): 10.5 um2 (6.02 x 1.74 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VR RSTB SP SN; layout pins RSTB SP VR SN
- resistors seen by the DRC/LVS decks: 0 of 0 in the schematic
- abstract for placement: [rst_diode.lef](rst_diode.lef)

![rst_diode_reset](rst_diode_reset.png)

![layout](rst_diode_layout.png)

## Engineering reasons of the limits

- **leak**: a tenth of what the droop row allows (1.25 pA: 1 % of the 1 fF signal over 16 us on 140 fF), and 1/500 of the 52 pA whose shot noise equals the 1 Gohm stand-in the DDA's noise rows were budgeted with
- **leak_hot**: as leak: the junction's leakage grows about 100x from 27 to 85 C, and the row holds at the hot end the same figure
- **droop**: the node's drift between resets is a ramp the chopper sees as a slowly moving offset; 1 % of the smallest signal the brief reads keeps it far below the DC loop's reach
- **settle**: clkgen's narrowest reset is 150 ns (its rst_width_min row): 100 ns leaves a third of it
- **kickback**: 2 fC is 14 mV of common mode on the DDA's inputs at every reset, a tenth of its input pair's room; its differential part (the two switches' mismatch) is a DC the chopper moves away from the signal
- **noise**: the DDA's, dda_in's and amp_a's noise rows stand the reset in as a noisy 1 Gohm at each sense node: the real reset must be no noisier there, so that those rows hold with it in place
- **area**: reported: the front end's area row holds the sum
