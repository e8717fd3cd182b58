# clkgen

Topology A's clock: from one 4 MHz input clock, the 1 MHz chopper's two non-overlapping phases and complements for the modulator and the demodulator, and a reset every 16 chopper clocks with its complement, the modulation held around it (seed paper 000, Fig. 26.2.2)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| clocks_min | 16..16 | clocks | seed paper: the sensing nodes reset to a DC level every 16 clock cycles | 16 (+0%) at tt_3v0_typ | 16 (+0%) at tt_3v0_typ |
| clocks_max | 16..16 | clocks | seed paper: every 16 clock cycles | 16 (+0%) at tt_3v0_typ | 16 (+0%) at tt_3v0_typ |
| period | 999..1001 | ns | chopping at 1 MHz (the noise row's frequency) | 1000 (+0%) at ff_3v3_typ | 1000 (+0%) at tt_3v6_typ |
| rst_width_min | >= 150 | ns | the sensing nodes reset to a DC level | 250.1 (+67%) at fs_3v0_typ | 250.1 (+67%) at fs_3v0_typ |
| rst_width_max | <= 350 | ns | the modulation is disabled during the bias reset | 250.1 (+29%) at sf_3v6_typ | 250.2 (+29%) at sf_3v6_typ |
| nol_mod_min | >= 1.5 | ns | square-wave modulation from transmission gates | 2.521 (+68%) at ff_3v6_typ | 3.023 (+102%) at ff_3v6_typ |
| nol_mod_max | <= 20 | ns | square-wave modulation | 3.469 (+83%) at ss_3v0_typ | 4.243 (+79%) at ss_3v0_typ |
| nol_demod_min | >= 1.5 | ns | a passive mixer demodulates | 2.47 (+65%) at ff_3v6_typ | 2.959 (+97%) at ff_3v6_typ |
| nol_demod_max | <= 20 | ns | a passive mixer demodulates | 3.419 (+83%) at ss_3v0_typ | 4.176 (+79%) at ss_3v0_typ |
| duty_p1 | 48..50.5 | % | square-wave modulation | 49.75 (+1%) at ff_3v6_typ | 49.7 (+2%) at ff_3v6_typ |
| duty_p2 | 48..50.5 | % | square-wave modulation | 49.76 (+1%) at ff_3v6_typ | 49.72 (+2%) at ff_3v6_typ |
| duty_d1 | 48..50.5 | % | a passive mixer demodulates | 49.74 (+2%) at ff_3v6_typ | 49.68 (+2%) at ff_3v6_typ |
| duty_d2 | 48..50.5 | % | a passive mixer demodulates | 49.77 (+1%) at ff_3v6_typ | 49.72 (+2%) at ff_3v6_typ |
| duty_asym_demod | <= 0.5 | % | residual offset <= 200 uV (system row offset_mc40) | 0.03631 (+93%) at sf_3v0_typ | 0.04883 (+90%) at sf_3v0_typ |
| frame_leak | <= 0.5 | % | residual offset <= 200 uV (system row offset_mc40) | 0.03654 (+93%) at sf_3v0_typ | 0.0492 (+90%) at sf_3v0_typ |
| duty_asym_mod | <= 0.5 | % | square-wave modulation | 0.01635 (+97%) at sf_3v6_typ | 0.0256 (+95%) at sf_3v6_typ |
| t_a | >= 50 | ns | the modulation is disabled during the bias reset | 123.9 (+148%) at ss_3v0_typ | 123.1 (+146%) at ss_3v0_typ |
| t_b | >= 50 | ns | the reset is turned off before the modulation is turned on again | 125.2 (+150%) at fs_3v6_typ | 125.6 (+151%) at ff_3v6_typ |
| rise | <= 1 | ns | large CMOS transmission gates as the switches | 0.2135 (+79%) at ss_3v0_typ | 0.254 (+75%) at ss_3v0_typ |
| fall | <= 1 | ns | large CMOS transmission gates as the switches | 0.2201 (+78%) at ss_3v0_typ | 0.2997 (+70%) at ss_3v0_typ |
| idd | <= 30 | uA | <= 400 uA for the chain | 5.446 (+82%) at ff_3v6_typ | 7.866 (+74%) at ff_3v6_typ |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| d1_pulses |  | D1 pulses per frame (between two resets), the fewest | 15 / 15 | 15 / 15 | 15 / 15 |
| d2_pulses |  | D2 pulses per frame, the fewest | 15 / 15 | 15 / 15 | 15 / 15 |
| leak_hand_pct | % | the demodulator's frame leak from its pulses per frame times their mean widths | 0.03167 / 0.04151 | 0.03406 / 0.04221 | 0.02977 / 0.04013 |
| frame_ns | ns | the frame: the reset's period | 1.6e+04 / 1.6e+04 | 1.6e+04 / 1.6e+04 | 1.6e+04 / 1.6e+04 |
| w_p1_ns | ns | P1 high time, mean over the pulses | 497.1 / 496.5 | 496.6 / 495.8 | 497.5 / 497 |
| w_p2_ns | ns | P2 high time, mean over the pulses | 497.2 / 496.7 | 496.7 / 495.9 | 497.6 / 497.2 |
| w_d1_ns | ns | D1 high time, mean over the pulses | 497 / 496.3 | 496.4 / 495.6 | 497.4 / 496.8 |
| w_d2_ns | ns | D2 high time, mean over the pulses | 497.3 / 496.7 | 496.7 / 496 | 497.7 / 497.2 |
| period_ns | ns | chopper period (P1 rise to rise) | 1000 / 1000 | 1000 / 1000 | 1000 / 1000 |
| resets |  | resets in the transient (two: one whole interval) | 2 / 2 | 2 / 2 | 2 / 2 |
| nol_p_max_ns | ns | largest modulator non-overlap | 2.917 / 3.534 | 3.469 / 4.243 | 2.522 / 3.028 |
| nol_d_max_ns | ns | largest demodulator non-overlap | 2.867 / 3.468 | 3.419 / 4.176 | 2.472 / 2.964 |

## Cross-checks

- clk_timing: worst 0.015 (limit 0.1, relative)
- clk_frame: worst 6.4e-08 (limit 0.05, relative)
- clk_edges: worst 0.11 (limit 0.15, relative)
- clk_phases: worst 0.00027 (limit 0.02, relative)

## Sign-off

- area (bounding box): 1420.0 um2 (144.46 x 9.83 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VDD VSS CLK P1 P1B P2 P2B D1 D1B D2 D2B RST RSTB; layout pins VSS CLK RST RSTB P1 P1B D1 D1B P2 P2B D2 D2B VDD
- resistors seen by the DRC/LVS decks: 0 of 0 in the schematic
- abstract for placement: [clkgen.lef](clkgen.lef)

![clkgen_timing](clkgen_timing.png)

![clkgen_tran](clkgen_tran.png)

![layout](clkgen_layout.png)

## Engineering reasons of the limits

- **clocks_min**: exactly 16 at every reset: rst_diode's droop and the chopped signal's averaging are budgeted over a frame of 16 chopper clocks; one fewer or more is a counter fault
- **clocks_max**: the other side of clocks_min: every interval of the transient holds exactly 16
- **period**: four input clocks of 250 ns: the counter divides by four exactly, so the chopper sits at the 1 MHz where every noise and gain row is read
- **rst_width_min**: the reset must settle the sense node (60 fF of sensor and gate through a pMOS diode switch of tens of kOhm at most: tens of ns); 150 ns leaves margin for rst_diode's settling row
- **rst_width_max**: the reset and both interlock margins (t_a, t_b >= 50 ns) must fit in the one held half period of 500 ns
- **nol_mod_min**: the two switch pairs of a drive electrode must never conduct together (they would short +Vm to -Vm): with edges of 1 ns at most (rise, fall rows) a gap of 1.5 ns at mid-rail keeps both gates below threshold between them
- **nol_mod_max**: while both are off the drive electrode floats: 20 ns is 2 % of the half period, and the duty rows hold what it costs
- **nol_demod_min**: the cross-coupled gates of chop_demod must not short the DDA's two outputs: as nol_mod_min
- **nol_demod_max**: while both are off the next stage's input holds: as nol_mod_max
- **duty_p1**: 50 % less the non-overlap (at most 20 ns, 2 %): a square wave whose two halves the asymmetry rows hold to each other
- **duty_p2**: as duty_p1
- **duty_d1**: as duty_p1
- **duty_d2**: as duty_p1
- **duty_asym_demod**: a demodulator whose phases conduct for different times turns the amplifier's output offset into DC: amp_a's 50 mV (its offset_out row) times the asymmetry, over its ~16x gain from v_oc, must stay within a tenth of the 200 uV residual: 20 uV x 16 / 50 mV = 0.64 %
- **frame_leak**: over a frame the demodulator passes this share of any DC at its input (amp_a's output offset, the reset's held kT/C and kick): as duty_asym_demod, amp_a's 50 mV times the leak over its ~16x gain from v_oc must stay within a tenth of the 200 uV residual, 0.64 %, held at 0.5 %; a frame of 16 D1 and 15 D2 half periods passes 1/31 = 3.2 %
- **duty_asym_mod**: a modulator's asymmetry puts a DC part on the drive (the sensor's mismatch times it), which the demodulator moves away from DC; held as the demodulator's, the same generator draws both
- **t_a**: the last modulation edge's charge must have settled through the DDA (about 10 MHz: 3 time constants are 50 ns) before the reset samples the sense node
- **t_b**: the reset's release kicks charge into the sense node; it must be off and settled (as t_a) before the first modulation edge
- **rise**: an edge must finish within the 1.5 ns least non-overlap, and the switches' charge injection is held with edges of about 1 ns (KIT_NOTES)
- **fall**: as rise
- **idd**: amp_a takes up to 250 of the chain's 400 uA; the clock is allowed a fifth of the rest (150 uA) for the VGA and the switches' own needs
- **area**: reported: the front end's area row holds the sum
