# dda_in

noise-optimised first stage of the topology A DDA (nmos pair, pmos diode loads at 2x L, rppd-referenced tail mirror)

Written by `make datasheet` from the runs in build/; margin is the distance to the nearest limit as a fraction of it.

| row | limit | unit | brief | worst sch | worst pex |
|---|---|---|---|---|---|
| gain | 8.9..11.9 | dB | stage budget of the 40 +-1.5 dB chain | 11.08 (+7%) at fs_3v6_bcs | 11.08 (+7%) at fs_3v6_bcs |
| noise | <= 45 | nV/rtHz | 60 nV/rtHz for the whole chain | 16.27 (+64%) at ss_3v0_wcs | 15.26 (+66%) at ss_3v0_wcs |
| bandwidth | >= 10 | MHz | >= 3 MHz unchopped for the chain | 16.17 (+62%) at ss_3v0_wcs | 15.17 (+52%) at ss_3v0_wcs |
| idd | <= 120 | uA | <= 400 uA for the chain | 24.27 (+80%) at ff_3v6_bcs | 24.27 (+80%) at ff_3v6_bcs |
| offset | <= 15 | mV | <= 200 uV residual after chopping | 10.41 (+31%) at ff_3v6_wcs | 8.788 (+41%) at ff_3v6_wcs |

## Sign-off

- area (bounding box): 1257.7 um2 (24.85 x 50.61 um)
- DRC, kit KLayout full deck (antenna on, density off): 0 errors
- LVS, kit KLayout deck (deep): match; pins VDD VSS INP INN OUTP OUTN
- resistors seen by the DRC/LVS decks: 8

![gain and noise](dda_in_gain_noise.png)

![layout](dda_in_layout.png)

## Engineering reasons of the limits

- **gain**: gain 3.3 (10.4 dB) as in the seed paper attenuates the second stage's noise; +-1.5 dB is the brief's gain tolerance
- **noise**: 45^2/60^2 = 56 % of the brief's noise power goes to the first stage; the rest is left for stage 2, switches and VGA
- **bandwidth**: the stage sits inside a 1 MHz chopper loop: its pole must sit well above the 3rd chopping harmonic and the chain's 3 MHz
- **idd**: its share of the brief's 400 uA; the second stage and output get the most current (seed paper)
- **offset**: before chopping; the chopper and DC loop remove it, but 15 mV x gain must not clip stage 2
- **area**: reported, no limit yet: the area budget is set once topology B is drawn
