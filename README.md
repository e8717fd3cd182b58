# PAVO

PAVO is a Python study for a designer who reads out fF-scale MEMS capacitors
and must choose the front end that meets a fixed noise and offset budget in the
least silicon on IHP SG13G2 at 3.3 V. It sizes rival readout topologies to one
specification (`spec/spec.yaml`), simulates them over corners and mismatch,
lays each out with the kit's Magic device generators, signs each off with the
kit's KLayout DRC and LVS decks, re-simulates the Magic-extracted netlist, and
reports area against measured figures.

Eight blocks are carried through every step today, all of topology A (Wu, Fedder, Carley,
"A Low-Noise Low-Offset Chopper-Stabilized Capacitive-Readout Amplifier for CMOS MEMS
Accelerometers", ISSCC 2002): `dda_in`, the noise-optimised first stage of its
differential difference amplifier; `dda`, the whole two-stage, three-input DDA with
`dda_in` as its first stage; `offset_loop`, the DC-offset servo (an rhigh-degenerated
gm-C integrator on cap_cmim); `amp_a`, the DDA with the servo closed around it
(each a subcell of the next in schematic and layout); `clkgen`, its clock; and its
switches `chop_mod` (modulator), `rst_diode` (reset of the sense nodes) and `chop_demod`
(demodulator). The system rows of "PAVO requirements" stand in the unmet list until the
system benches exist.

## The two commands

Both do all set-up on a fresh machine (a `.venv` with the Python packages
PAVO imports; the EDA tools and the kit are the machine's own):

    make study      # the main job
    make test       # what CI runs (.ci/run calls it, then prints the unmet list)

`make help` lists the targets and the blocks: `make sim|layout|drc|lvs|pex|datasheet|faults BLOCK=dda_in`
(every block, subcells first, when BLOCK is not given; `check` and `unmet` then hold one list over all blocks),
`make full` (every cornerMOShv section x cap/res typ/bcs/wcs x 3.0/3.3/3.6 V, 40 Monte Carlo runs),
`make unmet` (the one list: unmet figures, every item of the brief's ledger not
built, and every planted fault that no check catches, each with its reason; last line
`unmet: N (F figures, B not built, M missed)`), `make cases` (the only step
that writes `tests/cases/` and the CACE sheets `blocks/<b>/cace/<b>{,_full}.yaml`:
commit what it changes), `make bench` (prints the speed of each bench; no test
asserts a time). No other run writes a tracked file: `make sim`, `make test` and
`make study` leave `git status` as they found it (the last test of `make test`
holds that), and only the full form's datasheet (`make full`, `make datasheet
FORM=full`) writes `docs/`. Exit status of every step: 0 done, 1 a gate found a
miss, 2 bad input (an unknown block, a bad spec row, a missing tool or kit, a
failed run), with one line naming what and where.

## What is written where

| what | where | committed |
|---|---|---|
| specification (every limit, the brief's figure beside it, the reason; the noise reference; cross-check tolerances) | `spec/spec.yaml` | yes |
| what a block has (its declaration): pins, outputs (two: differential, one: single-ended), benches and their front ends (`*.cir`) and own measurements (`*.ctl`), kit resistor kinds (or none), a loop-gain probe, the cross-checks it holds (or none), what extraction may only move one way, transient figures read edge by edge, corner libraries and extra supplies, whether its benches need 1 Tohm from every node for their operating points (`rshunt: true`: clkgen and amp_a; the option goes in their decks, never in an extracted netlist, which gets 1 Tohm on its capacitor-only nodes alone), layout subcells | `blocks/<block>/block.yaml`, `blocks/<block>/bench/` | yes |
| planted faults: deliberate test bugs, each a patch with a header naming what it plants and the check that must catch it (`known miss:` for a listed miss); the harness that applies them to copies, and the two LVS damages it makes for every block | `tests/faults/<block>/<name>.patch`, `tests/faults/_kit/`, `tests/faults/harness.py` | yes |
| each planted fault's copy of the sources, and its runs | `build/faults/<block>/<name>/` | no |
| the formulas of a block's own benches: derived figures and their cross-checks, information figures, plot panels | `blocks/<block>/figures.py` (optional) | yes |
| a block's own sizing study (dda_in: the input pair against the sensor; offset_loop: the capacitor against gm sweep), on the shared device characterisation `pavo/devices.py` | `blocks/<block>/sizing.py` (`make sizing BLOCK=...`) | yes |
| schematic and symbol (xschem) | `blocks/<block>/schematic/` | yes |
| Magic layout script | `blocks/<block>/layout/` | yes (script and LEF) |
| CACE datasheet and its xschem testbenches | `blocks/<block>/cace/` | yes |
| bench decks (ngspice), one per bench and corner: the committed copy (`make cases` only, held equal to the generator by a test) and the flow's own | `tests/cases/<block>/<bench>/<corner>.cir`, `build/cases/<block>/<bench>/<corner>.cir` | yes / no |
| the requirements' ledger: every requirement of "PAVO requirements" as one item naming its evidence | `spec/ledger.yaml` | yes |
| runs: one folder per bench, corner and view | `build/<block>/<bench>/<corner>/<view>/` | no |
| netlists, GDS, layout picture and LEF, DRC/LVS reports, extraction | `build/<block>/{netlist,layout,drc,lvs,pex}/` | no |
| figures per corner; sign-off verdicts with the hash of the layout each judged | `build/<block>/results_{sch,pex}.json`, `build/<block>/signoff.json` | no |
| sizing plots and data | `build/<block>/sizing/` (`dda_in_sizing*.png`, `offset_loop_sweep.png`; dda_in's runs in `runs/`) | no |
| CACE's sheets as run (absolute paths, one per CI corner in the short form), netlists and runs | `build/<block>/cace/{sheets,netlist,runs}/` | no |
| the last pytest run's time per test and per shared fixture, with its tier (`make test-times` prints it) | `build/pytest_times.json` | no |
| the last pytest run's outcome per test (the ledger's test evidence) | `build/pytest_outcomes.json` | no |
| datasheet of the full form: figures, plots, layout picture, LEF, sizing plots, CACE summary (`make full` or `make datasheet FORM=full`) | `docs/<block>.md`, `docs/*.png`, `docs/<block>.lef`, `docs/<block>_cace.md` | yes |
| the same for the short form (`make study`, `make datasheet`) | `build/docs/` | no |

## The brief's ledger

`spec/ledger.yaml` turns every requirement of the brief into one item (67 today),
each naming its evidence: a spec row measured and met at every line (`row:
system.noise_1mhz`, `row: front_a.noise_chopped`), a block whose every gated
line passes (`block: vga`), a test that passed in the last pytest run (`test:
tests/test_signoff.py::test_clean_layout_drc_zero`, all its parametrisations),
a file make builds (`file: docs/comparison.md`) or a pattern in a file. `make
unmet` lists every item whose evidence is missing or failing as `not built`,
with the first evidence that fails, beside the unmet figures; the brief's
system rows are items there (no chain bench measures them yet). Names of what
is not built yet (`front_a`, `vga`, `atten`, `amp_b`, ...)
are proposals the issue that builds it may rename in the ledger.
`tests/test_ledger.py` holds the mechanism for every item: in a copy where all
its evidence holds the item is built, and with each piece removed in turn it is
listed again, naming that piece. The test evidence is `build/pytest_outcomes.json`,
written by `tests/conftest.py` at the end of each pytest run (overwritten: a run of
one file leaves the others `not run`), so `make unmet` after `make test` (as
`.ci/run` does) is the one that counts.

## One noise reference

Every input-referred noise figure of every topology is the output noise density
divided by |dVout/dv_oc|, where v_oc = 4 dC Vm / (2 C0 + Cp) is the sensor's
open-circuit differential voltage (the brief's Vsense with no amplifier load,
both halves): a noise source in series with the unloaded sensor. The amplifier's
input capacitance then costs noise as it costs signal, and topology B, which has
no sense node, is measured the same way. The noise bench also prints the
capacitance resolution (zF/rtHz = nV/rtHz x (2 C0 + Cp)/(4 Vm), at the bench's
Vm = 1 V) and the old sense-node figure (output noise over the gain from the
gate node) as information: Miller feedback through Cgd lowers that one (dda_in:
9.8 against 25.1 nV/rtHz at tt), so it never holds a limit. The sense nodes are
biased by a noisy 1 GOhm each (a stand-in for the periodic reset; its 4kT/R is
the shot noise of a 52 pA leak, so the bench errs on the noisy side); alone it
gives 15.3 nV/rtHz, 37 % of dda_in's noise power.

## dda_in today

A fully differential stage: `sg13_hv_nmos` pair 40u/0.5u (4 fingers, ABBA with
end dummies), `sg13_hv_pmos` diode loads 12u/1u (3 fingers; 2x the input
length: gain 3.4 and the output level without CMFB), an nmos tail of four
8u/2u units mirrored 4:1 from a one-unit reference diode fed by 8 series `rppd`
0.5u x 48u (198 kOhm), and a 20x20 um `cap_cmim` on the bias node. 62 uA at
3.3 V (49-78 uA over the 45 corners). `docs/dda_in.md` holds the figures per
corner, schematic and extracted.

`make sizing BLOCK=dda_in` (`blocks/dda_in/sizing.py`, on the shared device benches of
`pavo/devices.py`; its screen reads dda_in's gain, bandwidth, current and offset rows from
the spec) is the brief's first milestone. Against the
20 fF sensor, on the v_oc reference, with the kit model's real gate load (Cgs,
Cgb, Cgd with overlap and fringe; the Miller part A Cgd costs gain, not SNR:
signal and the drain noise fed back through Cgd are divided alike) and the noisy
bias, it sweeps W for the nmos and the pmos pair (loads of the other type at
2 L, sized for gain 3.3), L = 0.5 and 1 um and 10-80 uA per side. Every
(device, L, current) has its model optimum within one grid step (x1.19) of the
ngspice sweep. The nmos pair at L = 0.5 um wins: at 20 uA/side W_opt = 23.8 um,
25.0 nV/rtHz (0.375 zF/rtHz); 40 uA/side buys only 0.36 dB more, because the
bias resistor sets a floor. The pmos pair, whose own 1/f share at 1 MHz is far
lower (5-24 % against 29-64 % at 40 um), loses 2.7-4 dB: its nmos loads carry
35-44 % of the output noise. The brief's formula gives W_opt = 16.8 um
(2 grid steps low: its 2/3 L W Cox overstates the intrinsic Cgs, 51 fF against
the model's 36 fF at the optimum; drawing it costs 0.08 dB). dda_in draws W =
40 um: 0.23 dB of SNR against the optimum, Pelgrom 3 sigma 7.1 mV against 9.1,
and no area (the bounding box is set by the resistor column). The table is
confirmed: the stage row's 40 nV/rtHz on v_oc holds with 35 % margin.

## dda today

`dda` is topology A's DDA (seed paper Fig. 26.2.3), signed off whole (`docs/dda.md`):

- **Stage 1** is `dda_in` (x3.4, 10.7 dB). Its tail-mirror gate NB is now a pin of
  `dda_in` and of `dda`: every current of stage 2 mirrors it (one bias generator for
  both stages; the offset loop and the VGA will mirror it too).
- **Stage 2** sums a main nmos pair (24u/1.5u, 4 fingers; S1P/S1N from stage 1) and two
  auxiliary pairs (AUX1 4u/5u for the DC-offset loop, AUX2 8u/2u for the AC sensor-offset
  injection) into pmos cascode loads. The differential gain is gm x RL with RL two
  rppd 0.5u x 48u per side (49.6 kOhm); their centre tap CS is the common-mode sense.
  Tails are cascoded nmos mirrors of NB (main 4 units, 50 uA; AUX1 1.5 units, AUX2 half
  a unit), the cascode gates NC/PC come from 1/4-size diodes. Stage 2 gives x10.5 (20.4 dB).
- **AUX1's reach** (issue 7): the servo can cancel no more output offset than the AUX1
  pair's tail current times the load. With the half-unit tail of issue 6 that was
  0.23-0.30 V, under the DDA's own 3 sigma offset, and amp_a's Monte Carlo found the
  servo railed in one of 40 samples (97 mV left at the output). The tail is now 1.5
  units and the pair 4u/5u (a third of the W/L, so k1 stays at -26.5 to -27.2 dB): the
  reach is 0.69-0.88 V (row `aux1_range` >= 0.55 V), for 12 uA more (158.9 -> 170.7 uA
  at tt); the fixed loads grew to 20u to carry it (CM error 4-5 mV, CM margin 55-58 deg).
- **CMFB**: an nmos pair compares CS with VCM; its pmos diode PBCM drives one fifth of
  each load (8u/2u beside a fixed 16u/2u on PB). With the whole load on PBCM the CM
  loop crossed at 25 MHz with 6 degrees of margin (the load gates' 0.5 pF put the
  diode's pole at 16 MHz); a fifth of it crosses at 12-17 MHz with 52-56 degrees.
- **VCM** (a pin, for the offset loop's level shifter) is a 3u/1u pmos diode at stage
  1's current density: the replica of stage 1's load, so the output sits at stage 1's
  output level over corners and supply and the main pair runs at Vgd ~ 0. At a fixed
  0.6 VDD the main pair left its saturation at the ss/3.0 V corner first.
- **The swing** at 1 % compression is about 0.57 Id RL (square law): with 25 uA per
  side in 49.6 kOhm, 0.44-0.56 V. Narrower or wider input devices change it little;
  RL sets the bandwidth (9.4-11.7 MHz into 300 fF), so the current sets the swing.
- **The gain's corner spread** (29.7-32.3 dB over 45 corners, schematic) comes from
  stage 2's gm RL: VDD moves the rppd-referenced bias current (+1.15 dB from 3.0 to
  3.6 V), the rppd corner RL (0.64 dB). The window is the brief's +-1.5 dB about 31 dB;
  the worst corner keeps 0.2 dB (sf_3v0_bcs). A VDD-independent reference for stage 2
  would halve it; the chain row will tell whether it is needed.

k1 and k2 follow the issue's form out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]:
k2 is -26.6 dB, k1 -26.5 to -27.2 dB. The reach through AUX1 is not k1 times the
servo's swing: the AUX1 pair saturates first (see above), so it has its own row.

Benches of `dda` (its own `.ctl` files beside the front ends; `op` and `cmloop` are
shared): `op` (current, CM error), `ac` (gain at 1 MHz, -3 dB bandwidth, k1, k2, AUX1's reach), the shared `noise`, `mc`
(output offset before the DC loop, input-referred offset, CMRR and PSRR at 1 kHz and
1 MHz as the smallest over the 40 samples), `swing` (DC transfer, 1 % compression)
and `cmloop`. The CM loop gain is Middlebrook's double injection in Tian's form:
`block.yaml probe` names the net (CS) and the instances (XMC1*) whose terminal on it
moves to CS_PRB; `benches.insert_probe` puts Vprobe (voltage injection) and Iprobe
(current injection) between, in the schematic or the extracted netlist alike, and
1/(1+T) = 1/(1+Tv) + 1/(1+Ti). `tests/test_loopgain.py` runs the real deck on a toy
loop of known T (tests/cases/runner/toy_cmloop.spice): DC gain, crossover, margin and
sensitivity peak agree. Three cross-checks are held at every corner and view: the ac
gain (lifted by its pole) against the DC transfer's slope (`gain_dc`, 3 %); the
CM sensitivity peak max|1/(1+T)| against the one a CM current injection gives with
the loop closed and no probe (`cm_peak`, 15 %: the bare-capacitor model of the
outputs reads 6-7 % low; a halved margin moves it by 40 %); the worst CMRR and PSRR
of the Monte Carlo from ac at 1 kHz against the same from DC steps of the input
common mode and VDD (`rr_dc`, 5 %; 0.5 % seen; per sample the two part where a
sample's CM gain nearly cancels and the step's second order shows, so the reported
worst is what is compared).

## offset_loop today

`offset_loop` is the DC-offset servo (seed paper: "DC feedback employing a narrow-band
offset amplifier"; the lecture's Fang-Xie design: a low-gm gm-C low-pass, ~50 kHz, on an
on-chip capacitor), signed off on its own (`docs/offset_loop.md`):

- **Transconductor**: an nmos pair (10u/2u, ABBA) degenerated by two rhigh strings of
  8 x 0.5u/43u (1.1 MOhm each) to one tail; gm = 1/(n Rs) with n the body-effect factor
  (the sources sit ~1.4 V over the substrate): 0.35 uA/V at tt, 0.28-0.47 over the CI
  corners, set by the rhigh corner (+-25 %). The tail (1.06 uA) makes I Rs = 1.07 V, so
  the linear range (10 % compression) is 1.57-1.69 V: the DDA's full-scale chopped square
  wave cannot clip it (clipped, its two half periods' currents cancel and the DC gain goes).
- **Integrator**: a floating cap_cmim, two 25 x 25 um halves antiparallel (a floating
  capacitor is 4 times the differential capacitance of two grounded ones per area):
  1.98 pF measured; f_int = gm/(2 pi C) = 20-42 kHz (CI corners), DC gain 45 dB.
- **Output common mode** at the DDA's VCM, so AUX1 needs no level shifter: loads are 3/4
  fixed (2.5u/25u pmos, matched at high overdrive) and 1/4 from a two-pair CMFB against
  VCM. With nothing more the CM loop had ~20 degrees (sensitivity peak 3.2); CC1/CC2
  (10 x 10 um MIM) from the outputs to X, the sensing pairs' pmos diode (it moves -1 x
  the output CM, and is quiet for a differential signal), double as Miller CM
  capacitance: 95-102 degrees. Tying them to the CMFB mirror's gate instead gave the
  same closed-loop peak but put right-half-plane poles into the broken loop (a
  bootstrapped capacitor): its Bode margin meant nothing.
- **The sweep** (`python -m pavo sizing --block offset_loop`, `docs/offset_loop_sweep.png`):
  at a fixed f_int a smaller C needs a smaller gm, i.e. longer rhigh (I Rs held for the
  linear range, so the current falls, the resistor grows). cap_cmim sits in Metal5/
  TopMetal1 over the transistors and strings, so the block is the larger of two floors,
  the capacitor's and the strings'+devices'. ngspice gives Rs for each gm; the least
  silicon is at 2.5 pF (2240 um2 by the model), flat from 2 to 3 pF; the drawn 1.98 pF
  is +7.8 % (the model gives 2415 um2, the layout's bounding box is 2416 um2). The
  lecture's 20 pF would take about 14 000 um2.
- **Layout**: 53.00 x 45.58 um = 2416 um2; the strings in two columns at the sides, the
  transistors in the middle, the four MIM plates over both.

## amp_a today

`amp_a` is the DDA with the servo closed around it (`docs/amp_a.md`): XDDA's outputs
feed XOL crossed (OUTN -> INP) and XOL drives AUX1. The closed loop is a high-pass at
f_int x A k1: 31-71 kHz (CI corners), loop phase margin 90 degrees, and at the 1 MHz
chopping frequency the gain moves by 0.002-0.021 dB (row: 0.1). With the loop closed the
output offset is the servo's own input offset plus the DDA's over the loop gain (50 dB):
18.5-20.7 mV |mean|+3 sigma over 40 runs, against the dda's 201-350 mV open loop (a
suppression of 20-26 dB, printed in the datasheet). The servo's loop gain is a
differential double injection: `block.yaml probe` names two nets (A1P, A1N) of the XDDA
instance, `benches.insert_probe` puts a Vprobe/Iprobe pair on each, and the bench drives
them antisymmetrically, so only the differential mode moves. Layout: the servo above
the DDA, 58.93 x 98.86 um = 5826 um2 (the two cells 5542 um2).

## clkgen today

`clkgen` is topology A's clock (Wu, Fedder, Carley, ISSCC 2002, Fig. 26.2.2: square-wave
modulation from one digital clock, the sense nodes reset every 16 clock cycles, "the
modulation is disabled during the bias reset, and the reset is turned off before the
modulation is turned on again"), drawn from hv CMOS cells of its own
(`blocks/clkgen/schematic/clkgen_*.sch`; the kit's 1.2 V standard cells are not used):

- **Input** CLK at 4 MHz, four times the chopper: a six-stage ripple counter of toggle
  flip-flops (true-single-phase, 13 transistors each with their static outputs) divides it.
  Bit 1 is the chopper at exactly 50 % whatever CLK's duty, since both of its edges come
  from CLK's rising edges.
- **The frame** is 64 input clocks, 16 chopper periods, half periods h0..h31. The first
  phase-2 half period (h1, count 2, 3) is held: phase 2 skips it, so the modulation stops
  for 500 ns. A reset register clocked on CLK's falling edge puts the reset in its middle
  (count 2.5 to 3.5): the modulation has stopped half an input clock (125 ns) before the
  reset rises, and the reset is off half an input clock before phase 1 resumes. P1 rises
  16 times between two resets, P2 15 times.
- **A balanced demodulator** (issue 27): the demodulator's phases D1 and D2 conduct 15 half
  periods each per frame, all of them inside one hold of the sense nodes (from the reset's
  release to the next reset): D1 rests in h2 as well, the half period after the reset, which
  also carries the reset's kick through the DDA. An SR latch of two NOR2 cells is set by
  the reset and cleared by the next phase 2; D1's driver takes NOR(not PH1, S), D2's a NOR2
  with one input at VSS (the same stages, so D1 and D2 stay alike). Before, D1 conducted 16
  half periods and D2 15: the demodulator passed 1/31 (3.2 %) of any DC at its input (amp_a's
  output offset, the reset's held kT/C and kick), 6.2 % with its output held while both
  phases are off, five to ten times what the asymmetry row's own offset budget allows
  (0.64 %). The new `frame_leak` row holds |sum of D1's high times - sum of D2's| over their
  total, frame by frame (the edge kind's `balance` measure), to 0.5 %.
- **Non-overlap**: a cross-coupled NOR pair with two long-channel inverters (L 3 um) in
  each feedback path, 2.5-3.5 ns at mid-rail over the CI corners (schematic).
- **Drivers**: every output (P1, P1B, P2, P2B for the modulator, D1..D2B for the demodulator,
  RST, RSTB) has its own 2u/4u inverter into 20 fF: the switches' gates, which chop_mod's and
  chop_demod's `cg` rows hold to 10 fF per pin (at most 7.5 and 8.3 fF extracted at the CI
  corners, counted over the whole edge), and 10 fF of wiring.
- **Layout** (`blocks/clkgen/layout/clkgen.tcl`): one row of 38 cells of a common height
  (9.5 um: VSS rail, nmos, a channel of Metal1 tracks, pmos in an nwell, VDD rail), each
  cell its own Magic cell named as its subcircuit so that LVS pairs them one by one;
  inter-cell nets on Metal3 tracks reached by Metal4. 144.46 x 9.83 um = 1420 um2 (1306 um2
  before the latch and the two gates).

**Benches** (`bench/clocked.cir`): `tran` runs 17.2 us (69 input clocks: two resets, the
interlocks on both sides of each, one whole frame; the counter powers up from rest at count
0, where the frame starts) and is read edge by edge by the shared edge kind (`block.yaml
edges`, waveforms written as fractions of VDD so that 10/50/90 % hold at every supply).
`edges` (`bench/edges.ctl`) reads the outputs' 10-90 % edges: 0.1-0.3 ns edges need samples
about 20 ps apart, 860k steps over the long transient, so a source alone on 1 kOhm puts a
breakpoint every 20 ps over 2.0-7.6 ns after each input-clock edge (where every output
switches), the first 2.6 us hold every output's rise and fall, and each edge must hold 4
samples (the measure's `points`) or the run fails. The long transient's own, coarser edges
read 5.6-8.9 % slower: they are the cross-check (`clk_edges`). CLK comes from an ideal pulse
through 1 kOhm into 1 pF (its pad and wire). Supply current: averaged over two chopper
periods at 1 MHz (1-3 us, what CACE also measures); over a whole frame it is printed as
information. CACE holds that one row; every other row is read edge by edge (`not_in_cace`
names them with the reason). clkgen's decks carry `.option rshunt=1e12` (block.yaml
`rshunt: true`): without it the counter, the non-overlap loop and the latch find no operating
point (1 Tohm on the netlist's own nodes alone was tried, and on its pins: gmin and source
stepping fail at ff_3v6_bcs; the option also reaches the device models' inner nodes). Its
extracted netlist carries no option: a chain deck that includes it chooses for itself.

Planted faults (patches in `tests/faults/clkgen/`): the fourth counter stage clocked from the
second stage's output (its CK label moved from QB2 to QB1 in the schematic): the count between
resets fails, or no reset comes and every row of the transient is unmeasured; an inter-cell net
cut in the layout and one driver's nmos drawn at half width in the layout only: LVS reports a
mismatch on each; CLK's metal cut at the edge with a second label: the pin-label check.

## The switches today: chop_mod, rst_diode, chop_demod

Topology A's three switch blocks (Wu, Fedder, Carley, ISSCC 2002: "large CMOS transmission
gates are used as the switches", "low-leakage pMOS diodes are used as the bias reset switches
because in an n-well process the well is biased at the source potential", "a passive mixer is
used to demodulate"). Each is a folder of its own with its rows in the spec, its benches, its
CACE sheet, its Magic script, and a datasheet in `docs/`. The figures below are the short
form's (CI corners tt_3v3_typ, ss_3v0_wcs, ff_3v6_bcs; schematic and extracted), from `make
study` on issue 27's code; the 45-corner datasheets are in `docs/`.

- **chop_mod**: four transmission gates (nmos 1.5u/0.45, pmos 2.5u/0.4; 2u/4u before issue
  27) switch the sensor's drive electrodes VM, VMN between VH and VL (VR +- Vm, 2.4 and
  0.4 V): phase 1 VM = VH, VMN = VL; phase 2 the reverse. The bench drives the sensor model
  with each electrode loaded by 200 fF of its own (an estimate of its wiring and stator) and
  each sense node by the DDA's 80 fF and the 1 Gohm stand-in; the phases are ideal pulses as
  clkgen makes them (1 MHz, 1 ns edges, 6 ns gap). Rows: on-resistance (1.8-3.2 kOhm, 10 kOhm
  allowed), the electrodes' settling into 2 mV (3.3-6.0 ns, 25 ns allowed), the charge each
  edge leaves on a sense node while the electrodes float in the gap, the switches' mismatch
  over a 40-run Monte Carlo, the clock pins' loads on clkgen and the supply current (what VH
  delivers, 4 f Vm C_e). With a balanced bridge the electrodes' injection reaches both sense
  nodes alike: the differential charge is 2 dC (dVM - dVMN), carried by the bench's dC = 1 fF,
  and its mean (0.047 fC) is the switches' designed asymmetry (VM's gate switches to VH, VMN's
  to VL), a gain term that alternates with the phase as the signal does. The `q_mismatch` row
  takes that mismatch-free value (the tran bench's, at the same edge) out of the Monte Carlo's
  mean: 0.0007-0.0009 fC of the 0.1 fC allowed (it read 0.046-0.049 fC with the sensor's share
  in it). Layout 5.70 x 9.67 um = 55.1 um2 (66.5 before).
- **rst_diode**: one hv pMOS 0.5u/0.4 per sense node, each in an n-well of its own with its
  body at its source (VR); gate RSTB. Its drain, the sense node, has one junction, to its own
  well, at the few mV the node moves: 0.08-1.9 fA at 27 C and 9-16 fA at 85 C (the hot end
  chosen: the top of the industrial range) with the node 50 mV off VR. Droop over 16 chopper
  periods at 85 C: 1.1-1.8 uV, 0.013 % of a 1 fF signal at the node. Reset settling into 0.1 mV
  14-20 ns (Ron 16-22 kOhm x 140 fF x ln 500 by hand, to 2 %); kick at release 0.52-0.71 fC.
  **Reset noise** (issue 27): the release samples kT/C (172 uV on 140 fF) and holds it until
  the next reset, 15.75 us of each 16 us frame; the demodulator sees it through its window,
  15 us of conduction in clkgen's balanced frame, a whole number of chopper periods, so the
  held sample's one-sided density 2 s^2 T_w^2 sinc^2(f T_w) / T has its zero at 1 MHz. Over
  1 MHz +- 1 kHz it equals a 72 Gohm shunt at the node (the `noise` row, >= 1 Gohm). Through
  the whole 15.75 us hold it would be 13.7 nV/rtHz, a 0.11 Gohm shunt, and through the frame
  before issue 27 (the demodulator's 31 half periods, 15.5 us) 19.4 nV/rtHz, 0.055 Gohm: the
  row would have failed. The row's figure before issue 27 (135 Gohm) compared a two-sided
  density, without the reset's window, with the one-sided 4kT/R. A second method: a transient
  of 64 frames through the real switch, each reset sampling a fresh random level on VR while
  RSTB is low, its FFT through each window: over 1 MHz +- 0.5 MHz it agrees with the formula,
  on the samples' own spread (`rst_held`; 64 samples set a scatter of about 12 %); over the
  signal band it is information (a few FFT bins). The levels are 64 fixed draws of the
  project's seed (`bench/frames_levels.py`, issue 28's session): the trnoise source used
  before is not repeatable in ngspice 45 (`setseed` does not reach it; two runs of one deck
  gave held spreads of 828 and 638 uV), so the 1-9 % and 45-1100 Gohm quoted for issue 27
  were single draws. With the fixed levels, two runs agree to every digit; at the CI corners
  (schematic) the cross-check reads 1.4 % and the signal band 43.7 Gohm. The off switch's own noise
  at 1 MHz is that of a 64-88 Tohm shunt. No global shunt in its decks (femtoamp figures); the
  extracted top cell's floating substrate node `sub` is ground.
- **chop_demod**: cross-coupled transmission gates (nmos 2u/0.45, pmos 2.5u/0.4; 2u/4u before)
  at the DDA's outputs. The DDA is a first-order source: 67 kOhm, amp_a's worst extracted
  bandwidth (7.87 MHz) into the 300 fF per output its bandwidth row is held into for
  "demodulator + VGA input"; the VGA's input is 200 fF. Rows: on-resistance over 1.8-2.8 V
  (2.0-3.4 kOhm, 5 kOhm allowed), the demodulator's load on the DDA as the capacitance that
  gives the same pole (23-26 fF, 31-34 fF extracted, of the 100 fF the DDA's row leaves it),
  the mismatch Monte Carlo's output offset referred to the sensor through the DDA's 15.4
  (0.20-0.38 uV of the 20 uV allowed), and the clock pins' loads. Layout 5.30 x 7.96 um =
  42.2 um2 (50.1 before). **The requirements' planted fault**, one gate of a pair (INP -> OUTP
  in D1, both devices) drawn 4x wide, is a listed miss since issue 27: with the pmos at 2.5u
  the 4x gate injects less, and the demodulated output carries 17.3 uV referred to the sensor
  at tt, inside the offset row's 20 uV (28.2 uV with the 4u pmos, read at reltol 1e-6; the 36 uV
  quoted before was read at the default reltol). It stays planted and run; `make unmet` lists
  it with its reason.

**Clock-pin charge, counted over the whole edge** (issue 27): the `charge` measure now
integrates from `before` the edge's mid-rail crossing (2 ns; the benches' edges take 1 ns)
to a window after it; from the crossing it had left out about half (chop_mod 3.5 against
8.4 fF, chop_demod 3.4 against 10.0 fF at tt, schematic, with the old gates). A second
method holds each pin: its capacitance Im(Y)/w at 1 MHz, with its complement driven the other
way, at 34 levels over the swing, averaged (`bench/cgac.ctl`; `mod_cg`, `demod_cg`: 0.1-0.7 %
apart). With the old gates the pins drew up to 8.4 (chop_mod) and 10.2 fF (chop_demod) in the
schematic and 10.8 and 12.3 extracted (the issue's own runs), over the 10 fF row; now:

| block | pins | schematic (fF) | extracted (fF) |
|---|---|---|---|
| chop_mod | P1 / P2 (nmos) | 4.5-5.1 | 6.2-7.2 |
| chop_mod | P1B / P2B (pmos) | 5.3 | 7.0-7.5 |
| chop_demod | D1 / D2 (nmos) | 4.2-5.0 | 5.9-6.8 |
| chop_demod | D1B / D2B (pmos) | 6.2-6.4 | 8.0-8.3 |

clkgen's stated load, 20 fF per output, is 10 fF of gates (the pins above: at most 8.3 fF
with their own wiring inside the switch cells) and 10 fF of wiring between the blocks, to be
measured when front_a is drawn; rst_diode's RSTB drives two 0.5u/0.4 gates, about 1 fF.

**Offsets resolved** (issue 27): a few uV read from a transient carry the simulator's
integration error (about 1 uV per sample at the default reltol 1e-3). chop_demod's and
chop_mod's Monte Carlos run at reltol 1e-6 (`reset` restores the default options, so each
sample sets it again) and run their first 10 samples again at 1e-7: the figure moved by at
most 0.001 uV (chop_demod, row `offset_resolved` <= 1 uV, 5 % of its limit) and 0.00015 fC
(chop_mod, `q_resolved` <= 0.005 fC).

**Second methods.** Each row of the four blocks and what holds it a second way (cross-check
tolerances in `spec/spec.yaml`, each tight enough that a factor of 2, a swapped edge or phase,
or a min taken for a max fails it; `tests/test_edges.py` holds the measures themselves on
analytic waveforms):

| block | row | second method |
|---|---|---|
| clkgen | clocks_min, clocks_max | the reset's period over the chopper's (`clk_frame`) |
| clkgen | period, rst_width_min/max, t_a, t_b | the counter's hand model: 4, 1 and 1/2 input clocks (`clk_timing`) |
| clkgen | nol_mod_min, nol_demod_min | the least gaps read as delays, each way (`clk_phases`) |
| clkgen | duty_*, duty_asym_* | the period rebuilt from one high time of each phase and the two gaps (`clk_phases`) |
| clkgen | frame_leak | pulses per frame x mean widths (`clk_frame`) |
| clkgen | rise, fall | the long transient's own edges (`clk_edges`) |
| clkgen | idd | CACE's testbench |
| clkgen | nol_mod_max, nol_demod_max | none yet (the delay measure alone) |
| chop_mod | ron | CACE's testbench; the settling model (`mod_settle`) |
| chop_mod | settle | Ron C_e ln(2 Vm / band) (`mod_settle`) |
| chop_mod | q_sense | charge conservation from the electrodes' moves (`mod_q`) |
| chop_mod | q_mismatch | 2 dC x the electrodes' differential move, per sample (`mod_qmis`) |
| chop_mod | cg | the pin's ac admittance over the swing (`mod_cg`) |
| chop_mod | idd | 4 f Vm C_e from the bench's parts (`mod_idd`) |
| rst_diode | leak_hot | the transient's droop at 85 C (`rst_droop`) |
| rst_diode | leak (27 C) | none: its droop over a frame, 9 pV, is below what a transient resolves |
| rst_diode | droop | the leakage x 16 us / 140 fF (`rst_droop`) |
| rst_diode | settle | Ron x 140 fF x ln(50 mV / 0.1 mV) (`rst_settle`) |
| rst_diode | kickback | the charge the switch pushes in, a current integrated (`rst_kick`) |
| rst_diode | noise | sqrt(kT/C) (`rst_ktc`); the transient's FFT (`rst_held`) |
| chop_demod | ron | CACE's testbench; the ac bench's current at 10 MHz (`demod_ron`) |
| chop_demod | load | input capacitance at 100 kHz - 200 fF + Ron x 200 fF / 67 kOhm (`demod_load`) |
| chop_demod | offset | CACE's testbench (the same Monte Carlo in xschem) |
| chop_demod | cg | the pin's ac admittance over the swing (`demod_cg`) |

**Measures added to the edge kind** (`pavo/edges.py`): `balance` (per frame, the share of DC
two phases pass), `sample` (a held value after each edge) and `density` (one-sided power
density of a signal, gated, over a band), a `points` guard on `rise` and `fall`, and `before`
on `charge`; each held by `tests/test_edges.py` against analytic waveforms.

## front_a today (issue 18)

Topology A whole: clkgen, chop_mod, rst_diode, amp_a (AUX2 held at its own VCM) and
chop_demod with an rhigh-MIM output low-pass, one hierarchical cell laid out whole
(144.46 x 108.96 um = 15 740 um2, the five signed-off cells placed by their LEF pins, full
DRC 0, LVS match with pins and sizes). Its design notes, the benches and why each is built so:
`blocks/front_a/README.md`. It measures four of the brief's system rows (`block.yaml
measures`): each is a line of the system row in `make check` and `make unmet`, held to the
system limit, listed when it misses and failing CI only after a release.

Figures of the schematic, short form (`make sim BLOCK=front_a` on this issue's tree just
before its commit; tt / ss_3v0_wcs / ff_3v6_bcs; the transients at tt only; the extracted
view's are in `docs/front_a.md`):

| figure | tt | ss | ff | system row |
|---|---:|---:|---:|---|
| supply current, one frame, clock drive included (uA) | 176.0 | 139.1 | 220.9 | <= 400 |
| unchopped -3 dB bandwidth, v_oc to DP-DN (MHz) | 42.9 | 38.2 | 48.9 | >= 3 |
| gain v_oc to DP-DN at 1 MHz, held (dB) | 22.19 | 21.54 | 22.66 | (the VGA adds the rest of 40) |
| .noise, held, at 1 MHz, referred to v_oc (nV/rtHz) | 23.55 | 25.22 | 22.12 | |
| residual offset, 40 runs, second frame (uV) | 17.5 | | | <= 200 |
| offset before chopping, same runs (uV) / suppression | 1360 / 78 | | | |
| trnoise sources vs .noise, 0.5-1.5 MHz / 5-15 kHz (dB) | 0.15 / 0.73 | | | (the row: <= 1) |
| reset kick, sense nodes' common mode at release (mV) | 7.6 | | | |
| PSRR / CMRR at 1 MHz, held (dB; stretch) | 111.7 / 81.5 | 110.3 / 80.6 | 117.8 / 87.7 | printed |

**The chopped noise is computed from the circuit (issue 36), and it misses the system row.**
A random record cannot hold the row: the reset's kT/C, most of the figure, comes as one
random level per node and frame, and a record's figure moves with its seed (4 frames: 20 to
131 nV/rtHz at 99 % of draws about a mean of 57; 64 frames: 42 to 84). Bench `resp` computes
it instead (front_a's design notes give the method and what it leaves out): the reset's share
from the chain's responses to a unit kT/C level held over one frame, the level's variance
from the node's own capacitance in the same netlist and view; the amplifier's share from the
held .noise through the demodulator's pattern; both referred to v_oc by the chopped gain.
Short form, every CI corner on both views (bench resp through `pavo.flow.simulate`, the
flow's own call, on 12e5e49's tree; `.ci/run` on a clean clone of it lists the same five
figures as misses; nV/rtHz):

| view | corner | computed | reset's share | amplifier's share | node (fF) | chopped gain |
|---|---|---:|---:|---:|---:|---:|
| schematic | tt_3v3_typ | 63.90 | 59.94 | 22.13 | 154.3 | 13.89 |
| schematic | ss_3v0_wcs | 68.01 | 63.69 | 23.86 | 150.7 | 12.82 |
| schematic | ff_3v6_bcs | 57.75 | 53.96 | 20.57 | 157.8 | 14.80 |
| extracted | tt_3v3_typ | 70.46 | 65.90 | 24.95 | 183.4 | 11.62 |
| extracted | ss_3v0_wcs | 74.96 | 69.94 | 26.97 | 179.3 | 10.72 |
| extracted | ff_3v6_bcs | 63.79 | 59.46 | 23.12 | 187.4 | 12.39 |

Beside them (schematic): the node's capacitance from an ac current agrees with its step to
0.03 % or better; the amplifier's share against its hand model (the held 1 MHz density through
a resting +-1 pattern) 1.7, 1.7 and 1.9 % at tt, ss and ff.

The system row (<= 60) is met at ff on the schematic alone. The reset's share is the
servo's: each release steps the DDA's input by the node's kT/C (164 uV on the schematic),
the continuous servo chases the step while the demodulator runs, and every period runs D2
before D1 after the rest slots, so the decaying response leaks into the band; the next reset
takes the level away again and the servo unwinds over the next frame (both halves are in the
response). A slower servo leaks more, not less (an outside study in issue 36: integrating caps
x3 and x10 gave 75 and 92 for the reset's share at tt), and no candidate studied so far meets
the row, a servo held outside the reset included (front_a's design notes: its reset's share
came out at 104 whatever its capacitors, 79 with the demodulator's output shorted while it
rests). The requirements' chopped
transient FFT runs beside it as its second method (bench `chop`, 8 frames in CI, 64 in
`make full`): held against its own kT/C levels through the computed responses plus the
computed amplifier share, the 8-frame record at tt on the schematic read 31.6 nV/rtHz against
31.8 predicted (0.9 % in power; this seed's levels are small: 0.49 of the computed figure,
inside the 0.45-2.1 spread of 8 frames).

**The residual offset needs two frames.** The servo starts from the unchopped operating
point; over the same 40 draws (tt, schematic, 20 ns steps) the first frame's mean (5-21 us)
gave 12.5 uV at the sensor, the second (21-37 us) 17.7 and the third (37-53 us) 17.6: each
run is 37 us and is read over its second frame (with 50 ns steps: 17.5 uV).

## How a figure is held

`python -m pavo check` (the CI gate) prints, per row, corner and view, the
limit, the brief's figure, the measured value (schematic `sch` and extracted
`pex`), the margin and pass/fail, then the unmet list. Four kinds of line are
gated: spec rows (min and/or max), cross-checks (the noise total against the
root sum of per-device densities; the sensor-referred figure by two paths,
onoise/|dVout/dVm| and ngspice's inoise; for dda the gain against the DC slope, the
CM sensitivity peak and the worst CMRR/PSRR two ways; for every CM loop its gain from
Tian's T against two DC operating points with the probe's source stepped (`cm_t0`); for
offset_loop the filter corner against gm/(2 pi C) from the held-output gm and a measured
C (`fint`); for amp_a the high-pass corner against the loop gain's unity crossing (`hp_fu`)
and |T(1 MHz)| against the corner over 1 MHz (`t1m`); for front_a the sense node's capacitance
from its step against an ac current (`fa_c_node`), the amplifier's chopped share against its
hand model from the held density at 1 MHz (`fa_amp_share`), and the random noise record against
its own kT/C levels through the computed responses plus the computed amplifier share
(`fa_noise_record`); a block lists its own under `cross` in block.yaml;
tolerances in `spec/spec.yaml`), and
sign-off rules (DRC errors 0, LVS match, layout pins equal the block's, every
schematic resistor seen by the kit decks; a test also holds that LVS pairs every
subcell with its schematic circuit). Stretch rows (PSRR, CMRR) are printed and gate
nothing. A figure missing, not a finite number (NaN, inf), or a corner of the
run form not simulated, fails like a miss; a run that fails removes its view's
old figures first. A binding row is held to its limit whatever its bench, layout
rows (area) included. A miss exits 1 and fails `make test`. No release (a `v*`
tag) is cut while the list holds a row; once one exists, any unmet row fails CI.
`tests/test_gate.py` feeds the gate, for every row of every block and each side
it has, a figure 0.1 % past the limit (exit 1) and 0.1 % inside (exit 0), in
both views; each block's layout rows made binding (a changed spec copy through
`PAVO_SPEC`), on each side; each sign-off rule per block with its own resistor
count; each cross-check; NaN and inf in every binding row.

**Fresh evidence only.** Each step records in `build/<block>/signoff.json` the
sha256 of the layout it judged (`layout_sha`, `drc_sha`, `lvs_sha`, `pex_sha`,
`postsim_sha` for the extracted figures) and, for LVS, of the schematics
(`lvs_sch_sha`: the block's and its subcells' `.sch`). The gate hashes today's
`build/<block>/layout/<block>.gds` and schematics and refuses a verdict or an
extracted figure that judged another (the line says `stale: ... (make lvs)`). A
step forgets its own old verdict before it runs, so one that crashes leaves none;
`make layout` starts the file afresh and deletes `results_pex.json`.
(`tests/test_evidence.py`, `tests/test_gate.py`.)

**Bad input is one line, exit 2.** `spec/spec.yaml`, every `block.yaml`, the
results and sign-off files are checked against their shape (`pavo/schema.py`,
`spec.py`, `blocks.py`, `check.load_results`, `signoff.read`): an unknown key (a
typo such as `cros:` or `layuot:`; a `faults:` left in a block.yaml), a value of the wrong type (`drc_errors: false`,
a figure written as text, `cload: 300e-15`, which YAML reads as text: write
`300.0e-15`), a binding row without a limit, a report row with one, a truncated
JSON file. `pavo/validate.py` then checks that every name points somewhere: a
row's bench is one of its block's benches and its figure one that bench's deck
declares (`* expect:`) or the flow derives; a fault patch's `caught by: rows` are binding rows of its block, datasheet pairings
and subcells exist. A non-converged operating point names the deck and the
stepping lines (`the operating point did not converge (... source stepping
failed; Note: Transient op started ...)`). `tests/test_bad_input.py` holds each.

The datasheet's worst corner is the max of a max-limited row, the min of a
min-limited one and the nearest to its limit for a window (`check.worst`).

The study's times: `make study` (short form, the four blocks before clkgen) 7 min 53 s on 5 cores (`taskset -c 3-7`, PAVO_JOBS=5), leaving `git status` clean; `make full` (the study of all four blocks over 45 corners, 40 Monte Carlo runs each, CACE's full form) 40 min 05 s on 6 cores (`taskset -c 2-7`, PAVO_JOBS=6, measured before issue 14); `make bench` prints each bench's time
(the DRC deck runs single-threaded: its threaded mode crashed here).

## CI's time

**Issue 36 (front_a's computed noise).** front_a gained the computed chopped noise at every CI
corner on both views (bench `resp`: three transients of 64.6 us each) and its record grew from
4 to 8 frames at tt on the schematic; its Monte Carlo's repeat fell from 40 runs to two (the
first two samples must come out again to the last digit), and the record no longer runs on the
extracted view. A clean clone of 12e5e49, `.ci/run` with an empty HOME on the development
machine's 8 cores (PAVO_JOBS=8) with a design study running beside it: 1058 passed, 13
expected failures, 55 min 56 s of pytest (`make test-times`' table on that run: gate 392 s,
sim 1154 s, signoff 824 s, pex 808 s, cace 172 s); front_a's share 1036 s, of which its
schematic benches 602 s (the 40-run Monte Carlo, one core's work, is their long pole) and its
extracted ones 336 s; amp_a's 822 s holds the planted faults' pool (625 s, front_a's 40-run 4x-gate
fault among them). `make test` held to 2 cores was not measured this session: the 60 minutes
on 2 cores, already passed before issue 36, stay open (the ledger's item), and the issue's 8
minutes for front_a on 2 cores are not met.

CI (`.ci/run`: `make test`, then `make unmet`) must end within 60 minutes on a 2-core
runner with every block. **With front_a (issue 18) it does not, today.** Three clean-clone
runs of issue 18's commits held to 2 cores (`taskset -c 0,1` or `2,3`, empty HOME) were
stopped unfinished, each for a fault found in it or to start the next commit's; the furthest,
0a40474's alone on its cores, stood at 57 min with front_a's schematic runs just done and
front_a's extracted runs, its Monte Carlo's repeat, offset_loop's and rst_diode's CACE and
the gate tier still to come: about 80 min by its pace. A run of 255561f alone on cores 0,1
ended in 62 min 5 s of pytest (1 failed, 11 errors, since fixed in a76d465, not re-run). front_a's share, as its runs took on
the development machine (core seconds): the planted faults' pool grew from 7 to about 15
min of the 2 cores (its 4x-gate fault runs a 40-run Monte Carlo, 600 s; the kit's two
resistor faults and the LVS damages on the whole hierarchy, about 400 s), its Monte Carlo
460 s and its repeat as much, the chopped transient 135 s (schematic) and 290 s (extracted),
the noise checks 240 s, the rest about 600 s. The next cuts, in order: the Monte Carlo
repeat's second 40 transient runs (its seed is the other blocks' mechanism, which their
repeats hold), the extracted view's idd at the two extreme corners, and the gate tier's
per-block parametrisations; front_a's own Monte Carlo, its 4x-gate fault and its
chopped transient on both views stay. Before issue 18: `make test` on a clean clone held
to 2 cores (`taskset -c 0,1`, `.ci/run` with an empty HOME): 35 min 21 s, set-up included (eight blocks and the minimal
test block; 974 tests: 973 passed, 1 expected failure, the listed miss; the pytest part
34 min 51 s), on issue 28's commit f910313, with other work running on the six other cores.
Issue 28 added 5 min 11 s: every planted fault now runs as a patch on a copy of the sources
(48 faults over the eight blocks, 7 min of the 2 cores: `planted`, 420 s), among them the two
LVS damages of every block (16 runs, each a draw, LVS and for one of them a full DRC) and the
kit faults on all four resistor blocks (they ran on two before). Before it: 30 min 11 s on
issue 27's commit 7597e0b with nothing else running on the machine (a run of the same code
beside `make full` on the six other cores took 40 min 53 s). Four clean runs of issue 17's commits
took 29 min 55 s (before the chop_mod cut below), 31 min 10 s, 31 min 32 s and 26 min 10 s
(the last two with the same code): the runner's speed moves by up to 20 %. With five
blocks (issue 16) it was 20 min 41 s; before issue 15 the suite of four blocks took
18 min 55 s in pytest (504 tests, measured the same way on ea2b5a3); after it, with the
same four blocks, 11 min 11 s (10 min 39 s to 11 min 45 s over three clean runs).

`make test-times` runs the suite held to 2 cores and prints the time of every test, of
each shared fixture and of each tier and block (`tests/conftest.py` writes
`build/pytest_times.json` on every run; nothing asserts a time). Every test is marked with
its tier, so `pytest -m gate` (or `-m "not cace"`) selects by tier:

| tier | what | before issue 15, 4 blocks (s) | after, 4 blocks (s) | 5 blocks (s) | 8 blocks, issue 17 (s) | 8 blocks, issue 27 (s) | 8 blocks, issue 28 (s) |
|---|---|---:|---:|---:|---:|---:|---:|
| gate | unit tests and the gate's own edges (`python -m pavo check` on fed figures) | 167 | 80 | 171 | 246 | 186 | 264 |
| sim | schematic simulations: every block's short form, the Monte Carlo repeat, the sizing sweeps (planted schematic faults until issue 27) | 49 + the first schematic runs | 148 | 328 | 494 | 577 | 491 |
| signoff | layout, full DRC, LVS, every planted fault (since issue 28, schematic ones too), the kit faults, the two LVS damages, the new block's whole flow | 144 | 197 | 283 | 457 | 361 | 631 |
| pex | the benches on the extracted netlist | 260 with layout, DRC, LVS and extraction | 184 | 338 | 485 | 532 | 554 |
| cace | CACE's runs against the plain decks | 514 with the first schematic runs | 60 | 87 | 151 | 121 | 147 |

What was cut in issue 15, all of it repeated work: CACE ran the product of the short form's
corner lists, 27 condition sets, to agree with 3 plain decks; it now runs the 3 paired
corners (one narrowed sheet each, `cace_sheet.run_sheets`; the product stays in `make
full`). The layout, DRC, LVS and extraction of the blocks run side by side (each chain is
single-threaded), as do the planted faults, all blocks' at once over the cores (since issue 28
the kit fault's two patches run on every block that draws a resistor, as `make faults` runs
them, and every block adds its two LVS damages). The offset loop's sweep runs once, not three
times; YAML is read with libyaml, and numpy is imported only when a transient is measured
(each `pavo check` of the gate's tests runs in 0.2 s). No bench lost its short form, no
block left CI, no Monte Carlo has fewer runs.

**The per-block budget.** Per block on 7597e0b, on 2 cores (its tests and fixtures of every
tier, the sign-off pool shared out by the length of each chain; `make test-times`): dda_in
95 s, offset_loop 107 s, rst_diode 108 s, chop_demod 128 s, chop_mod 148 s, amp_a 200 s, dda
353 s, clkgen 568 s; the tests of no block 70 s; set-up and the unmet list 30 s. Sixty minutes hold fifteen blocks and
front_a's transient Monte Carlo when:

- set-up and the block-free tests stay under 2 min;
- front_a's chopped-transient Monte Carlo (40 runs at one corner) gets 12 min: 36 s per run
  on each of the two cores, so its transient is made only as long as the offset figure needs;
- the blocks stay within **3 min on average** (15 x 3 = 45 min) and none over 5 min. A block
  over its share moves its extra benches into `make full`, or gets cheaper benches; its
  short form never leaves CI.

On f910313 (issue 28), per block on 2 cores: dda_in 54 s, rst_diode 60 s, offset_loop 76 s,
chop_demod 121 s, chop_mod 156 s, dda 361 s, clkgen 522 s, amp_a 648 s, of which 420 s is the
planted faults of every block (their pool is set up by the first test that asks for it, an
amp_a one; shared out, about 53 s a block); the tests of no block 90 s. On 7597e0b (issue 27)
the eight blocks took 28.5 min, 3.6 min each on average, and dda and clkgen were over
5 min (clkgen: three 17.2 us transients per view and its fault's transient, and since issue
27 its `edges` bench, 2.6 us on a 20 ps breakpoint grid, about a minute per corner and view:
clkgen went from 456 to 568 s; dda: its 40-sample Monte Carlo in both views, and the repeat
of it). Issue 27 also added chop_demod's and chop_mod's second Monte Carlo pass (10 samples
at reltol 1e-7), their ac-admittance benches and rst_diode's 64-frame hold transient. chop_mod's benches start their
first edge at 50 ns instead of 500 (the operating point has nothing to settle): its transient
and Monte Carlo halved, 223 s to 162 s. Fifteen blocks and the Monte Carlo fit 60 minutes
if the seven blocks to come average 1.3 min; they will not all be that small (front_a, vga,
amp_b), so the next cuts, in order: dda's Monte Carlo repeat (25 s; CACE's agreement already
re-runs the same seed through another tool), clkgen's fault transient and its extracted
transient at the two extreme corners (the typical corner's stays), and the gate tier's
per-block parametrisations (246 s, grown with the blocks).

## Tools, and where the brief's packages were replaced

- ngspice 45, xschem, Magic 8.3, KLayout 0.30 (kit decks under `$PYTHON_EXE`), the IHP SG13G2 kit in `$PDK_ROOT`.
- CACE 2.13 (from PyPI) runs the block's datasheet (`make datasheet`, and one test in `make test`):
  `pavo/cace_sheet.py` fills the block's template `blocks/<block>/cace/datasheet.in.yaml` (limits
  written `spec:<row>.<min|max>`, corner lists `spec:corners.mos` ...) from `spec/spec.yaml` into
  `blocks/<block>/cace/<block>.yaml`, so CACE checks the same limits with the xschem testbenches in
  `blocks/<block>/cace/templates/`. CACE enumerates conditions as a product: the short form's
  lists (tt/ss/ff, 3.0/3.3/3.6 V, typ/wcs/bcs) would be 27 sets for the three CI corners, so a
  run (`pavo.cace_sheet.run_sheets`) runs, per CI corner, a copy of the committed sheet with its
  corner lists narrowed to that corner: the plain decks' paired corners and nothing else, 3
  sets. The full form runs the committed full sheet's whole product (45 sets, `make full`).
  The sheets as run carry absolute paths and go to `build/<block>/cace/`, with CACE's
  netlists and runs. `tests/test_cace.py` holds every figure CACE reports (idd, gain, bandwidth, noise, offset)
  against the plain ngspice deck at the three CI corners within 2 % (seen: 0.05 % at worst, the CSV's
  4 digits; the 40 offset samples agree one by one). CACE 2.13's CLI was seen to exit 2 on a failed
  limit (KIT_NOTES says 0): both the exit code and summary.md's Status column are read. A limited row CACE
  cannot measure is named, with its reason, under the template's `not_in_cace` (CACE 2.13 ignores the
  key); the test accepts no other gap. For dda that is `cm_pm`: its bench breaks the loop inside the DUT
  netlist, which CACE's DUT instance does not allow. The spec gate itself runs plain
  ngspice decks, because CACE cannot: run the extracted netlist of our own flow (GDS marker fix before
  LVS, see below), cross-check the noise total against per-device densities, or hold figures per
  corner against `spec/spec.yaml` with the brief's figure beside them.
- Every Python package the brief names (numpy, scipy, pandas, matplotlib, pytest, cace) is served by PyPI; none was replaced.

## Extraction: the hv model's pre_layout setting, measured

The kit's hv MOS card has `pre_layout=1` (schematic: an outer fringe
`cfrw = 1.2e-16/ng` and a 10 nm longer overlap) and `pre_layout=0` (post-layout:
both left to the extractor). Magic does not extract them: on dda_in's INP it
finds 2.2 fF of wiring, 0.7 fF of it gate to source/drain, while pre_layout=0
takes 5.7 fF of overlap and fringe off each input device against the
schematic's ng=4 device (cgsol+cgdol 23.65 fF; Magic writes four ng=1 devices:
17.92 fF at pre_layout=0, 30.88 fF at pre_layout=1). Measured on dda_in,
sensor-referred noise and bandwidth at tt / ss_3v0_wcs / ff_3v6_bcs:

| view | noise nV/rtHz | bandwidth MHz |
|---|---|---|
| schematic | 25.13 / 26.05 / 24.35 | 89.5 / 76.6 / 103.9 |
| extracted, pre_layout=0 | 25.12 / 26.06 / 24.33 | 86.7 / 74.1 / 100.7 |
| extracted, pre_layout=1 | 26.91 / 28.03 / 25.97 | 83.2 / 71.2 / 96.7 |

With pre_layout=0 the extracted noise comes out at or below the schematic's:
the layout would seem to cost nothing. So extracted netlists keep
`pre_layout=1` (`signoff.PEX_PRE_LAYOUT`), the conservative side (each ng=1
finger carries the full fringe), and a test holds at every CI corner that
extraction only costs bandwidth and adds sensor-referred noise.

## Kit fault handled in the flow

Magic's GDS output has no EXTBlock over `rppd` or `rhigh`, and no nSD over `rhigh`, so
KLayout neither extracts the resistors nor runs the Rppd/Rhi/EXTB rules (an rhigh with
only EXTBlock added reads as an rppd). In the GDS only the generator cell's name tells
the two apart: cells `rhigh_*` get EXTBlock (resistor poly + 0.20), nSD (EXTBlock +
0.05, inside pSD, else Rhi.b) and the pSD merged over it. The rhigh generator's snake
mode leaves a 0.13 um poly gap on its last head (an open): offset_loop draws b=0 bodies
wired in series, and the deck merges them (8 x 43u = 344u), as for rppd. `pavo/signoff.py` adds the marker layers
to the written GDS before DRC and LVS, in the cell that holds each resistor (the
rppd generator cell), so that deep LVS of a hierarchical block finds every resistor
in its own subcircuit; a test proves the decks see every resistor of the schematic.
Two patches of `tests/faults/_kit/` prove it on every block that draws a resistor: with no
EXTBlock LVS loses every resistor, and with EXTBlock 0.10 um around the poly the DRC deck
reports Rppd.d over rppd and Rhi.e over rhigh. The kit's files are left as they are.

## Traps met on the way (tools, not the kit)

- ngspice: `ac lin 2 1e3 1e6` gives one point, not two (`ac dec 1 1e3 1e6` gives four);
  a `let` vector lives in the plot that was current when it was made, so a loop that
  runs analyses must make its accumulators in `const` first (`setplot const`) and read
  a run's vectors before the next analysis; an `Error:` line from the control section
  (a measurement that did not evaluate) leaves the exit code 0: the runner now fails
  on it, naming the deck.
- ngspice/CACE: a bench that declares `.param dc=...` (the sensor's dC) turns the token
  `dc` of `Vm vm 0 dc 0 ac 1` into that value; write `Vm vm 0 0 ac 1` there.
- Magic: a label over a subcell's metal with no paint of the parent under it is not a
  pin of the parent (its net stays unconnected in ext2spice while KLayout still
  matches); paint the parent's own metal under every pin label. A plain (non-port)
  label on a metal text layer becomes a pin in KLayout's LVS: the net label CS sits on
  poly, which Magic keeps as the net name and writes no GDS text for.
- ngspice: `$&vec` in `echo`/`set` prints 6 significant digits: a DC difference of a
  few uV between two operating points taken that way was lost (a loop gain of 1400 read
  as 800-4400); keep such values in a `const` vector. A negative `acmag` works (the
  servo's antisymmetric injection). Plots share one counter across analysis types: a
  `dc` after three `ac` runs is `dc4`-like, not `dc1`, so `op1.x` names nothing there
  (read `$curplot` right after the analysis, or keep the value in `const`).
- ngspice: after `reset` every Monte Carlo sample's op starts from zero. amp_a (a DC servo
  of 50 dB loop gain around the DDA) then failed gmin and source stepping in 2 of 40
  extracted samples at ss/3.0 V, and ngspice fell back to a transient op whose answer the
  servo's slow integrator left up to 1.4 mV off; the runner refuses a transient-op
  fallback (a gmin failure that source stepping recovers is a converged op). amp_a's
  front end sets `.nodeset` on its outputs and AUX1 nets at VDD - 1 V (the CACE
  testbenches too): every sample then solves by Newton.
- A CM current injection normalised by the output's 10 GHz capacitance measures
  1/(1+T) only where that capacitance does not change with frequency; with Miller CM
  compensation (offset_loop's CC to X) it read 1.0 against Tian's 1.29, so offset_loop
  holds its CM loop by the DC cross-check instead.
- Magic (clkgen's cells): a via1-via3 area narrower than 0.2 um gets no cut in the GDS
  (Magic's cut border is 0.005), while Magic's own extraction still joins it; shapes of the
  same net still obey the spacing rules unless they overlap; ThickGateOx is grown and
  bridged within each cell (0.86 um), so two cells whose nmos and pmos oxides sit exactly
  0.86 apart left slivers (TGO.f; a 9.5 um row height is clean); an n+ tap strip run to the
  nwell's outer edge breaks NW.e at a row's end. Extracted subcells of a hierarchical
  layout carry extra ports where the parent's wires couple to their internal nets; the
  netlist still simulates.
- KLayout's M1.e (0.22 um between wide M1) was seen to flag wide-to-narrow pairs only:
  the dda layout keeps 0.22 between wide M1 runs on its own.
- KLayout's M1.e also counts a guard ring's 0.36 um M1 as wide: a parallel track longer than
  1 um keeps 0.22 um from it, not 0.18 (chop_mod, rst_diode).
- Magic derives pSD inside each cell from that cell's own shapes: an n+ tap butted against a
  generator device but drawn in the parent does not trim the device cell's pSD (Cnt.g1, Cnt.g2,
  pSD.f). rst_diode flattens its devices (`flatten -doinplace`, then `erase labels`). A butted
  n+ tap beside an hv pMOS source wants the p+ extended to 0.60 um from the gate centre
  (pSD.i1), its contact 0.09 um from the pSD edge (Cnt.g1) and 0.30 um of width (pSD.f).
- n-wells: NW.b is 0.62 um between wells of one net (the deck follows connectivity through
  taps and metal), NW.b1 1.8 um between wells of different nets.
- Two generator cells' ThickGateOx regions 0.70 um apart across a minimum nmos-pmos channel:
  Magic's own THKOX bridging writes the filler in the parent and TGO.e is clean (chop_demod).
- ngspice: `reset` (each Monte Carlo sample's) restores the default options: an `option
  reltol=1e-6` set before the loop is gone from the first sample on; set it after each
  `reset` (chop_mod's and chop_demod's Monte Carlos).
- ngspice: a `trnoise` source puts a breakpoint every NT; a pulse edge that falls on one, with a
  behavioural source switched by a ternary at that edge, stalled the step ("timestep too
  small", one extracted corner of rst_diode's hold bench). Its reset edges sit 5 ns off the
  10 ns grid, and the level's weight is continuous (1 - RSTB/VDD).
- ngspice 45: `trnoise` draws from a generator seeded at start-up that `setseed` (and `reset`)
  do not reach: the same deck gives other samples on every run. rst_diode's hold bench draws
  its levels once in Python with the project's seed instead (a PWL of 64 levels).
- ngspice: `.option rshunt` also reaches the device models' inner nodes. clkgen's operating
  point needs it: 1 Tohm on every node of its netlist, and on its pins, still failed gmin and
  source stepping at ff_3v6_bcs; `tran ... uic` instead started the counter at another count
  (a 127 ns first reset). clkgen declares it (block.yaml `rshunt: true`), and amp_a, whose
  Monte Carlo's mismatched samples at ss/3.0 V fell back to a transient op without it (24 of
  40 at ss_3v0_bcs; `itl1=2000 gminsteps=200` still left 2). The option goes in their decks;
  no extracted netlist carries it.
- ngspice `meas ... find` keeps 7 digits: a 1 uV droop on a 1.45 V node read as 1.000 uV;
  rst_diode's droop is the difference of the first and last samples instead. A transient
  with `abstol=1e-17` collapsed its step at a supply's branch; 1e-16 ran (the droop agrees
  with I T / C to 0.3 %).

## LVS: what the kit deck compares, and what sign-off adds

**Tolerance on device sizes, measured.** The kit's LVS deck sets no tolerance for MOS, rppd,
rhigh or cap_cmim (it sets one for inductors, 5 %, and diodes, 1 %), so KLayout's default
applies: every primary parameter equal within 1e-6 relative. Measured by scaling one device's
parameter in the schematic netlist by (1 + e), both signs, and running the deck against the
drawn layout (rst_diode, offset_loop, dda; 604 runs, bisected to a factor of 1.05):

| device | compared | largest \|e\| that matches | smallest that fails | one 5 nm step, relative |
|---|---|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | W (fingers summed), L | 1.0e-6 | 1.04e-6 | 5e-4 to 1.25e-2 (W), 2e-4 to 1.25e-2 (L) |
| rppd, rhigh, whole series string | w, l (the deck merges a string: l summed) | 1.0e-6 | 1.04e-6 | 1e-2 (w), 1.5e-5 to 5e-5 (summed l) |
| rppd, rhigh, one body of a string | l | 1e-6 of the summed l (dda 2 x 48u: 1.98e-6 / 2.05e-6; offset_loop 8 x 43u: 7.8e-6 / 8.1e-6) | | 1.0e-4 to 1.2e-4 |
| rppd, rhigh, one body of a string | w | 1.98e-9 | 2.05e-9 (the string no longer merges: devices left unpaired) | 1e-2 |
| cap_cmim | area and perimeter (A = w l, P = 2 (w + l) when the netlist gives neither; w and l themselves are not compared) | 1.0e-6 | 1.04e-6 | 2e-4 to 5e-4 |

One grid step is past the tolerance on every device of these blocks, the least by 13x (one
48 um body of dda_in's 8-body rppd string, against 8e-6 of its summed length; inferred from
the two strings measured). A cap_cmim drawn with its w and l exchanged, or any shape of the same
area and perimeter, matches: the deck cannot tell. The measurement's scripts ran outside the
repository (one LVS run per point); the damage `wl_step` holds the verdict on every block in CI.

**Port order and pin labels.** The deck pairs top-level pins by name, so a `.subckt` line with
two ports swapped matches, and so does a pin cut off its net with a second label of its name on
the connected part (KLayout keeps the label on the net with devices and drops the stub, which
still is a LEF port a parent wires to). Benches, parents and the extracted netlist instantiate a
block by position. Sign-off's LVS verdict (`signoff.lvs`, `pavo/pins.py`) is therefore the deck's
match and, on the same layout:

- the pins of layout and schematic the same names;
- one port order: the symbol's pin boxes, the schematic netlist's `.subckt` line, the layout's
  ports (Magic's extracted `.subckt` line, in the order the script makes them) and block.yaml
  `pins` (the benches'), each held against the symbol's, a difference named port by port (`schematic
  netlist's .subckt line: ports VL and VH swapped against the symbol`); the extracted netlist
  for post-layout benches is never reordered, it fails instead;
- one label per pin in the block's own cell, on a net that reaches a device (a contact or a MIM
  plate, through the metal and via stack), and every LEF port rectangle of the pin on that net.

`make check` prints them as the `ports` and `labels` lines of each block (signoff.json
`port_order`, `pin_labels`; `lvs_deck` is the deck's own verdict).

## Planted faults: patches applied to copies

Every planted fault is a deliberate test bug kept out of the product: a patch
`tests/faults/<block>/<name>.patch` against the block's sources (its `.sch`, its Magic
`.tcl`), or `tests/faults/_kit/<name>.patch` against `pavo/signoff.py` for the kit's resistor
handling. The layout scripts take no fault argument and hold no fault branch; block.yaml holds
no fault. The patch's first lines say it is a deliberate test bug, what it plants and the
check that must catch it (`tests/faults/README.md` gives the header). `make faults` (and
`tests/test_faults.py` in CI, the same fixed list on every block, every run) copies `blocks/`,
`pavo/` and `spec/` into `build/faults/<block>/<name>/`, applies the patch there with `git
apply`, runs on the copy the steps its check needs (draw and the LVS deck; draw and the full
DRC deck; the named rows' benches at tt) and fails unless that check catches the fault. A
patch that no longer applies, or whose context names a device the source lacks, is one line
naming the patch (exit 2); a step that crashes is an error, never a skip. A fault no check
catches is a miss (exit 1) unless its patch says `known miss:` with the reason: it stays
planted and run, its test is an expected failure, `make unmet` lists it, and no release is
cut while it stands (today: chop_demod's 4x gate, and front_a's two chain faults: the tail at a quarter and the 4x modulator gate).

Beside the patches, every block, today's and each to come, gets two LVS damages made by one
rule (`tests/faults/harness.py`):

- **wl_step**: the lowest, then leftmost, MOS gate of the layout that can be cut alone is one
  5 nm grid step narrower: its Activ notched one step deep at the gate's end, across the gate
  and 0.07 um beyond each side (Gat.d keeps the poly left over field 0.07 um from the source
  and drain; a notch exactly the gate's width raised Gat.d, and a gate grown one step raised
  Act.c, Gat.c, TGO.a and NW.d1 where the generators draw those enclosures at their minimum).
  A generator cell placed many times is copied for that one instance (`tests/faults/damage_kl.py`);
  the layout with the copies and no notch must still match. The kit deck must report the
  mismatch and the full DRC deck must stay at 0.
- **port_swap**: the first two ports of the schematic netlist's `.subckt` line swapped. The kit
  deck pairs top-level pins by name and still matches; sign-off's port-order check must fail
  with a line naming both ports.

What caught each fault (`make faults`, working tree of this change; every one in its copy):

| block | fault | plants | caught by |
|---|---|---|---|
| amp_a | fb_open | the servo's feedback net (XOL OUTP to the DDA's A1P) opened | LVS |
| amp_a, dda, dda_in, offset_loop | _kit/extb_enclosure | EXTBlock 0.10 um around the kit resistors (rule 0.18) | DRC Rppd.d (rppd), Rhi.e (rhigh) |
| amp_a, dda, dda_in, offset_loop | _kit/no_extblock | no EXTBlock at all, as Magic writes the GDS | LVS (every resistor lost) |
| chop_demod | wide_switch | one gate of a pair (INP -> OUTP in D1) 4x wide, the requirements' | **listed miss**: 17.3 uV at the sensor against the offset row's 20 |
| chop_demod | narrow | MP1 drawn 2.0u instead of 2.5u | LVS |
| chop_demod | spacing | a metal2 shape 0.10 um from an output's column | DRC M2.b |
| chop_mod | short_drive | VM and VMN joined by a metal3 strap (the requirements' shorted modulator net) | LVS |
| chop_mod | narrow | MN1 drawn 0.75u instead of 1.5u | LVS |
| chop_mod | spacing | a metal1 shape 0.10 um inside the substrate ring | DRC M1.b |
| chop_mod | p1_cut_stub | P1's metal2 cut 0.30 um from the edge, a second P1 label on the connected part | pin labels (2 labels of P1) |
| clkgen | counter_miswire | the fourth counter stage clocked from the second stage's output | rows clocks_min, clocks_max (8 clocks against 16) |
| clkgen | open | QB2 cut between XF2 and XF3 | LVS |
| clkgen | narrow | one driver's nmos at half width in the layout only | LVS |
| clkgen | clk_cut_stub | CLK's metal4 cut 0.30 um from the edge, a second CLK label on the connected part | pin labels (2 labels of CLK) |
| dda | tail2_quarter | stage 2's main tail at a quarter of its width | rows swing (0.025 V against 0.4) |
| dda | cmfb_open | PBCM opened between the CMFB diode and the loads' gates | LVS |
| dda | spacing | a metal spacing cut | DRC M1.b |
| dda_in | tail_quarter | the tail device at a quarter of its width | rows gain (8.30 dB against 8.9..11.9; noise 31 nV/rtHz and bandwidth 40 MHz stay inside) |
| dda_in | short_out | OUTP strapped to OUTN | LVS |
| dda_in | spacing | a metal spacing cut | DRC M1.b |
| front_a | tail_quarter | dda_in's tail at a quarter, in the chain (the requirements' tail fault) | **listed miss**: bandwidth 42.9 -> 32.6 MHz (row: >= 3); computed chopped noise 63.9 -> 63.3 nV/rtHz (the amplifier's share 22.1 -> 29.2, the reset's 59.9 -> 56.2), and the clean chain misses that row itself |
| front_a | switch_4x | chop_mod's phase-1 gate 4x wide, in the chain (the requirements' 4x switch) | **listed miss**: residual offset 18.6 uV against 17.5 clean (row: <= 200): the balanced bridge takes the extra injection as common mode |
| offset_loop | degen_quarter | the 16 degeneration segments at a quarter of their length | rows gm (1.19 uA/V), f_int (95 kHz) |
| offset_loop | mim_spacing | a MIM plate 0.5 um from its neighbour (the requirements' cut MIM spacing) | DRC MIM.b (and TM1.b) |
| offset_loop | open | one rhigh string's TAIL end opened | LVS |
| rst_diode | narrow | MP1 drawn 0.25u instead of 0.5u | LVS |
| rst_diode | nw_space | the two n-wells 0.32 um apart | DRC NW.b |
| every block | wl_step, port_swap | above | LVS deck (DRC 0); port order |

A row fault reports every binding row of its benches that fails at tt, and
`tests/test_faults.py` holds each of those rows passing on the clean schematic, so every miss
it reports is the fault's. dda_in's tail fault is caught at block level by its gain row alone;
the requirements ask the noise or bandwidth row of the chain, where front_a's tail_quarter
stands as a listed miss.

Inputs the project writes for its tests live in `tests/cases/` (bench decks, bad spec rows,
runner faults, a dda_in with no operating point, a bad cross-check tolerance, a toy common-mode loop of
known gain); `tests/fixtures/` is for files taken from elsewhere and holds none yet.
