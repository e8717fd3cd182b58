# front_a

Committed from the short form (3 CI corners; the transients at tt, the Monte Carlo on the schematic), not the full form: the tree of commit ce02b10, `make sim postsim datasheet BLOCK=front_a` (FORM=short), run on the development machine (its numbers match the README's table). The full form (`make full`, 45 corners) was not run for this block.

topology A's chopper front end whole: clkgen, chop_mod, rst_diode, amp_a (AUX2 held at its VCM), chop_demod and the output low-pass, one hierarchical cell; its system figures are held to the brief's system rows (block.yaml measures), listed when they miss

Written by `make datasheet` (short form: 3 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex | tt_3v3_typ sch | tt_3v3_typ pex | ss_3v0_wcs sch | ss_3v0_wcs pex | ff_3v6_bcs sch | ff_3v6_bcs pex |
|---|---|---|---|---|---|---|---|---|---|---|---|
| noise_static | report | nV/rtHz | the noise bench first takes .noise on the amplifier with its switches held in one state | 22.12 .. 25.22 | 24.86 .. 28.53 | 23.55 | 26.55 | 25.22 | 28.53 | 22.12 | 24.86 |
| noise_trnoise_check | <= 1 | dB | it then sizes trnoise sources from that result, checks them against .noise on a static case | 0.7319 (+27%) at tt_3v3_typ | - | 0.7319 (+27%) | - | - | - | - | - |
| noise_chopped | report | nV/rtHz | and runs a chopped transient FFT | 49.9 .. 49.9 | 45.13 .. 45.13 | 49.9 | 45.13 | - | - | - | - |
| noise_chopped_zf | report | zF/rtHz | input-referred noise with the 20 fF sensor | 0.7485 .. 0.7485 | 0.6769 .. 0.6769 | 0.7485 | 0.6769 | - | - | - | - |
| offset_mc40 | report | uV | residual offset, 40 fixed-seed Monte Carlo runs: |mean|+3 sigma <= 200 uV | 17.53 .. 17.53 | - | 17.53 (+91%) | - | - | - | - | - |
| offset_systematic | report | uV | residual offset | 0 .. 0 | -12.42 .. -12.42 | 0 | -12.42 | - | - | - | - |
| offset_prechop | report | uV | residual offset | 1360 .. 1360 | - | 1360 | - | - | - | - | - |
| offset_suppression | report | x | residual offset | 77.58 .. 77.58 | - | 77.58 | - | - | - | - | - |
| bw_unchopped | report | MHz | unchopped -3 dB bandwidth >= 3 MHz | 38.24 .. 48.85 | 23.08 .. 29.42 | 42.89 (+1330%) | 25.89 (+763%) | 38.24 (+1175%) | 23.08 (+669%) | 48.85 (+1528%) | 29.42 (+881%) |
| gain_1m | report | dB | gain at 40 dB setting (with the VGA) | 21.54 .. 22.66 | 20.01 .. 21.13 | 22.19 | 20.66 | 21.54 | 20.01 | 22.66 | 21.13 |
| gain_chopped | report | V/V | gain at 40 dB setting (with the VGA) | 13.71 .. 13.71 | 11.24 .. 11.24 | 13.71 | 11.24 | - | - | - | - |
| psrr_1m | report | dB | PSRR, measured and printed | 110.3 .. 117.8 | 51.78 .. 52.11 | 111.7 | 51.94 | 110.3 | 52.11 | 117.8 | 51.78 |
| psrr_10k | report | dB | PSRR, measured and printed | 150.5 .. 158.2 | 51.68 .. 51.96 | 151.8 | 51.82 | 150.5 | 51.96 | 158.2 | 51.68 |
| cmrr_1m | report | dB | CMRR, measured and printed | 80.61 .. 87.68 | 56.26 .. 56.37 | 81.53 | 56.31 | 80.61 | 56.26 | 87.68 | 56.37 |
| cmrr_10k | report | dB | CMRR, measured and printed | 120.6 .. 127.7 | 56.4 .. 56.49 | 121.5 | 56.45 | 120.6 | 56.4 | 127.7 | 56.49 |
| idd | report | uA | supply current <= 400 uA | 139.1 .. 220.9 | 139.1 .. 221.4 | 176 | 176.1 | 139.1 | 139.1 | 220.9 | 221.4 |
| kick_node | report | mV | the kickback from reset is shown in a transient | 7.591 .. 7.591 | 10.23 .. 10.23 | 7.591 | 10.23 | - | - | - | - |
| kick_out | report | mV | the kickback from reset is shown in a transient | 2.465e-06 .. 2.465e-06 | 0.769 .. 0.769 | 2.465e-06 | 0.769 | - | - | - | - |
| kick_out_settle | report | ns | the kickback from reset is shown in a transient | 0 .. 0 | 2913 .. 2913 | 0 | 2913 | - | - | - | - |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| gain_oc_db | dB | gain from the sensor's open-circuit voltage v_oc (input divider included) | 22.19 / 20.66 | 21.54 / 20.01 | 22.66 / 21.13 |
| idd_clk_ua | uA | the clock stand-in's charge into the switches' gates over a frame, as a supply current | 3.558 / 3.827 | 3.438 / 3.659 | 3.143 / 4.008 |
| gain_out_db | dB | held gain from v_oc to the output after the low-pass at 10 kHz | 9.474 / 8.109 | 11.91 / 10.52 | 6.309 / 4.966 |
| noise_static_10k_nv | nV/rtHz | .noise at 10 kHz, held (the servo's high-pass lifts it) | 207.1 / 237.3 | 192 / 219.5 | 230.1 / 264.2 |
| e1m_nv | nV/rtHz | the transient's sources' white density: .noise at 1 MHz referred through the lumped source | 23.55 / - | - / - | - / - |
| ch_e1m_nv | nV/rtHz | the same in the chopped bench's held state at t = 0 (P2, D2) | 23.55 / 26.55 | - / - | - / - |
| trn_err_1m_db | dB | transient sources against .noise, 0.5-1.5 MHz | 0.1473 / - | - / - | - / - |
| trn_err_10k_db | dB | transient sources against .noise, 5-15 kHz | 0.7319 / - | - / - | - / - |
| off_out_mean_uv | uV | Monte Carlo: mean of the output's DC (before referral) | -11.68 / - | - / - | - / - |
| off_out_sigma_uv | uV | Monte Carlo: sigma of the output's DC | 75.63 / - | - / - | - / - |
| off_amp_mean_uv | uV | Monte Carlo: mean of the amplifier's output DC (AP-AN) | -863 / - | - / - | - / - |
| off_amp_sigma_uv | uV | Monte Carlo: sigma of the amplifier's output DC | 5882 / - | - / - | - / - |

## Cross-checks

- fa_noise_paths: worst 3.4e-05 (limit 0.01, relative)
- fa_chop_gain: worst 0.007 (limit 0.03, relative)

## Sign-off

- area (bounding box): 15740.4 um2 (144.46 x 108.96 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VDD VSS CLK VH VL VR VM VMN SP SN OUTP OUTN; layout pins VSS SN VR SP OUTN OUTP VDD VL VM VMN VH CLK
- resistors seen by the DRC/LVS decks: 36 of 36 in the schematic
- abstract for placement: [front_a.lef](front_a.lef)

![front_a_kick](front_a_kick.png)

![layout](front_a_layout.png)

## Engineering reasons of the limits

- **noise_static**: step (a) of the brief's noise bench: the amplifier's own density, the chopped figure's floor
- **noise_trnoise_check**: the issue's check, within 1 dB at 1 MHz and at 10 kHz: sources that pass it carry the amplifier's noise into the chopped transient
- **noise_chopped**: step (c) of the brief's noise bench; held to the system row noise_1mhz (block.yaml measures)
- **noise_chopped_zf**: the sensor's own terms: dC = e (2 C0 + Cp)/(4 Vm)
- **offset_mc40**: the brief's own definition; held to the system row offset_mc40 (block.yaml measures)
- **offset_systematic**: the Monte Carlo runs on the schematic alone in CI; this is the layout's share, on both views
- **offset_prechop**: printed beside the residual offset (issue: the pre-chop offset and the suppression factor)
- **offset_suppression**: what the choppers buy
- **bw_unchopped**: held to the system row bw_unchopped (block.yaml measures)
- **gain_1m**: the front end's share of the chain's 40 dB; the VGA adds the rest
- **gain_chopped**: refers the chopped figures to the sensor
- **psrr_1m**: the brief's stretch row at 1 MHz, what the chopper sees; held to the system row psrr (block.yaml measures)
- **psrr_10k**: the brief's stretch row at baseband, unchopped
- **cmrr_1m**: the brief's stretch row at 1 MHz; held to the system row cmrr (block.yaml measures)
- **cmrr_10k**: the brief's stretch row at baseband, unchopped
- **idd**: held to the system row idd_total (block.yaml measures); clkgen's own logic current is its block's idd row
- **kick_node**: the kick's size on the nodes the DDA reads
- **kick_out**: what of the reset reaches the output
- **kick_out_settle**: how long the reset is seen at the output
- **area**: the front end without the VGA and the attenuator
