# clkgen

Topology A's clock: from one 4 MHz input clock, the 1 MHz chopper's two non-overlapping phases and complements for the modulator and the demodulator, and a reset every 16 chopper clocks with its complement, the modulation held around it (seed paper 000, Fig. 26.2.2)

Written by `make datasheet` (full form: 45 corners) from the runs in build/. Schematic (sch) and Magic-extracted (pex) figures side by side; worst corner per row (the max of a max-limited row, the min of a min-limited one, the nearest to its limit for a window); margin is the distance to the nearest limit as a fraction of it.

Noise is referred to the sensor (spec/spec.yaml `noise_reference`): output noise / |dVout/dv_oc|, sensor open-circuit voltage v_oc = 4 dC Vm / (2 C0 + Cp).

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| clocks_min | 16..16 | clocks | seed paper: the sensing nodes reset to a DC level every 16 clock cycles | 16 (+0%) at tt_3v0_typ | 16 (+0%) at tt_3v0_typ |
| clocks_max | 16..16 | clocks | seed paper: every 16 clock cycles | 16 (+0%) at tt_3v0_typ | 16 (+0%) at tt_3v0_typ |
| period | 999..1001 | ns | chopping at 1 MHz (the noise row's frequency) | 1000 (+0%) at fs_3v0_typ | 1000 (+0%) at ff_3v3_typ |
| rst_width_min | >= 150 | ns | the sensing nodes reset to a DC level | 250.1 (+67%) at fs_3v0_typ | 250.1 (+67%) at fs_3v0_typ |
| rst_width_max | <= 350 | ns | the modulation is disabled during the bias reset | 250.1 (+29%) at sf_3v6_typ | 250.2 (+29%) at sf_3v6_typ |
| nol_mod_min | >= 1.5 | ns | square-wave modulation from transmission gates | 2.594 (+73%) at ff_3v6_typ | 3.064 (+104%) at ff_3v6_typ |
| nol_mod_max | <= 20 | ns | square-wave modulation | 3.596 (+82%) at ss_3v0_typ | 4.69 (+77%) at ss_3v0_typ |
| nol_demod_min | >= 1.5 | ns | a passive mixer demodulates | 2.594 (+73%) at ff_3v6_typ | 3.064 (+104%) at ff_3v6_typ |
| nol_demod_max | <= 20 | ns | a passive mixer demodulates | 3.596 (+82%) at ss_3v0_typ | 4.689 (+77%) at ss_3v0_typ |
| duty_p1 | 48..50.5 | % | square-wave modulation | 49.74 (+1%) at ff_3v6_typ | 49.67 (+2%) at ff_3v6_typ |
| duty_p2 | 48..50.5 | % | square-wave modulation | 49.75 (+1%) at ff_3v6_typ | 49.71 (+2%) at ff_3v6_typ |
| duty_d1 | 48..50.5 | % | a passive mixer demodulates | 49.74 (+1%) at ff_3v6_typ | 49.67 (+2%) at ff_3v6_typ |
| duty_d2 | 48..50.5 | % | a passive mixer demodulates | 49.75 (+1%) at ff_3v6_typ | 49.71 (+2%) at ff_3v6_typ |
| duty_asym_demod | <= 0.5 | % | residual offset <= 200 uV (system row offset_mc40) | 0.01189 (+98%) at sf_3v6_typ | 0.04923 (+90%) at sf_3v0_typ |
| duty_asym_mod | <= 0.5 | % | square-wave modulation | 0.01189 (+98%) at sf_3v6_typ | 0.04922 (+90%) at sf_3v0_typ |
| t_a | >= 50 | ns | the modulation is disabled during the bias reset | 123.9 (+148%) at ss_3v0_typ | 123 (+146%) at ss_3v0_typ |
| t_b | >= 50 | ns | the reset is turned off before the modulation is turned on again | 125.3 (+151%) at fs_3v6_typ | 125.7 (+151%) at ff_3v6_typ |
| rise | <= 1 | ns | large CMOS transmission gates as the switches | 0.2323 (+77%) at ss_3v0_typ | 0.3023 (+70%) at ss_3v0_typ |
| fall | <= 1 | ns | large CMOS transmission gates as the switches | 0.2594 (+74%) at ss_3v0_typ | 0.3635 (+64%) at ss_3v0_typ |
| idd | <= 30 | uA | <= 400 uA for the chain | 5.677 (+81%) at ff_3v6_typ | 8.246 (+73%) at ff_3v6_typ |

Information (no limit), at the CI corners:

| figure | unit | what | tt_3v3_typ sch / pex | ss_3v0_wcs sch / pex | ff_3v6_bcs sch / pex |
|---|---|---|---|---|---|
| w_p1_ns | ns | P1 high time, mean over the pulses | 497 / 496.2 | 496.5 / 495.4 | 497.4 / 496.7 |
| w_p2_ns | ns | P2 high time, mean over the pulses | 497.1 / 496.6 | 496.6 / 495.9 | 497.5 / 497.1 |
| w_d1_ns | ns | D1 high time, mean over the pulses | 497 / 496.2 | 496.5 / 495.4 | 497.4 / 496.7 |
| w_d2_ns | ns | D2 high time, mean over the pulses | 497.1 / 496.6 | 496.6 / 495.9 | 497.5 / 497.1 |
| period_ns | ns | chopper period (P1 rise to rise) | 1000 / 1000 | 1000 / 1000 | 1000 / 1000 |
| resets |  | resets in the transient (two: one whole interval) | 2 / 2 | 2 / 2 | 2 / 2 |
| nol_p_max_ns | ns | largest modulator non-overlap | 3.014 / 3.889 | 3.596 / 4.69 | 2.599 / 3.32 |
| nol_d_max_ns | ns | largest demodulator non-overlap | 3.014 / 3.889 | 3.596 / 4.689 | 2.599 / 3.32 |

## Cross-checks

- clk_timing: worst 0.016 (limit 0.1, relative)

## Sign-off

- area (bounding box): 1305.6 um2 (132.82 x 9.83 um)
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
- **duty_asym_mod**: a modulator's asymmetry puts a DC part on the drive (the sensor's mismatch times it), which the demodulator moves away from DC; held as the demodulator's, the same generator draws both
- **t_a**: the last modulation edge's charge must have settled through the DDA (about 10 MHz: 3 time constants are 50 ns) before the reset samples the sense node
- **t_b**: the reset's release kicks charge into the sense node; it must be off and settled (as t_a) before the first modulation edge
- **rise**: an edge must finish within the 1.5 ns least non-overlap, and the switches' charge injection is held with edges of about 1 ns (KIT_NOTES)
- **fall**: as rise
- **idd**: amp_a takes up to 250 of the chain's 400 uA; the clock is allowed a fifth of the rest (150 uA) for the VGA and the switches' own needs
- **area**: reported: the front end's area row holds the sum
