# front_a: design notes

Topology A whole (Wu, Fedder, Carley, ISSCC 2002, Fig. 26.2.1): clkgen → chop_mod (the
sensor's square-wave drive, VM/VMN between VH and VL) → the sensor's sense nodes SP/SN,
reset to VR by rst_diode every 16 chopper clocks → amp_a (the dda with its DC-offset servo;
AUX2 held at amp_a's own VCM, the quiet level, until the attenuator exists) → chop_demod →
an rhigh-MIM low-pass at the output. Pins: VDD VSS CLK VH VL VR VM VMN SP SN OUTP OUTN.

## The output low-pass

Four rhigh bodies (w 0.5 µm, l 43 µm, 127 kΩ each, offset_loop's drawn size) in series on
each side, 508 kΩ, and one cap_cmim of 26 × 26 µm (about 1.0 pF) across OUTP/OUTN: a
differential pole at 1/(2π · 1.016 MΩ · 1 pF) ≈ 157 kHz. After demodulation the signal
sits at baseband and the amplifier's noise and offset at 1 MHz and its odd harmonics; the
pole takes the 2 MHz ripple down by about 22 dB and leaves the signal band alone. The
unchopped bandwidth (a system row) is read before it, at the demodulator's output DP/DN:
the low-pass belongs to the baseband output, not to the amplifier whose bandwidth the row
asks.

## Benches and why each is built so

| bench | front end | clkgen's body | what it gives |
|---|---|---|---|
| idd | framed | clk_frame | supply current over one 16 µs frame, plus the charge the clock's ideal drivers give the switches' gates |
| bw | held | clk_held | gain from v_oc to DP-DN at 1 MHz and the -3 dB point above it |
| noise | held | clk_held | step (a): .noise, every switch in one state, referred to v_oc through the sensor (k_oc) |
| trn, trnlf | held_noisy | clk_held | step (b): the lumped sources against .noise by an FFT, 0.5-1.5 MHz and 5-15 kHz |
| resp | noisy | clk_frame | the chopped noise computed from the circuit: the responses to a unit kT/C level, the held .noise through the demodulator's pattern, the node's capacitance, the chopped gain (the system row's figure) |
| chop | noisy | clk_frame | step (c): the chopped transient FFT, a random record with the sources and the reset's kT/C, held against its own levels through resp's responses; the chopped gain |
| mc | framed | clk_frame | the residual offset: 40 mismatch runs of the chopped transient |
| kick | framed | clk_frame | the reset's kick in time |
| sysoff | framed | clk_frame | the offset without mismatch: on the extracted netlist, the layout's share |
| rr | held | clk_held | PSRR and CMRR (stretch rows) at 1 MHz and 10 kHz, held |

**clkgen stands in.** The whole netlist with clkgen at transistor level found no operating
point at tt (gmin and source stepping failed; nodesets on the sense nodes and the amplifier's
outputs did not help), and its 38 cells took 7 s per simulated microsecond of front_a against
0.8 s with ideal sources. Each bench replaces clkgen's body (`block.yaml standins`,
`pavo.benches.insert_standin`, the port line kept so the same stand-in serves the extracted
netlist): `clk_held` holds every switch in one state, `clk_frame` replays clkgen's own frame,
edge by edge, from its tran bench at tt (`bench/frame_standin.py`; `tests/test_front_a.py`
holds every edge within 0.5 ns of clkgen's simulated ones). clkgen's timing is held by its own
rows (non-overlap, duty, frame balance); its own logic current is its idd row, outside
front_a's idd figure.

**Lumped input noise sources.** The brief's step (b) sources are lumped at the input, in
series with the sensor (half on each side, opposite signs): a source in series with the
sensor adds to its Thevenin voltage exactly as v_oc does, so a source sized to the v_oc-
referred density of .noise reproduces the output density whatever the input capacitance,
the Miller feedback and the servo do to it. Per-device sources would need the dominant
devices' densities inside amp_a's hierarchy and a source at each gate; the lumped one is
checked against .noise directly (trn, trnlf). The .noise input of the fit is the lumped
source itself (Vnt), so its inoise is referred to v_oc by construction; the noise bench's
own figure goes through the sensor and k_oc: the two agree to 0.01 % at tt (23.5456 and
23.5469 nV/√Hz), a second path to the same number (the cross-check fa_noise_paths).

The density is fitted as e(f)² = w + A/f^al: w from 1 MHz; below, the servo's high-pass
makes the input-referred density fall faster than 1/f (al = 1.74 at tt from the 5 and 15
kHz points; A through 10 kHz). White is a sampled Gaussian record; the A/f^al part nine
first-order sections (poles 1 kHz · √10^k, k = 0..8, densities ∝ 1/f_k^al) calibrated to
give A/f^al exactly at 10 kHz (for a slope near 2 the nine alone fall 2.6 dB short there:
the power of the poles below 1 kHz is missing). The records start at 0 (the transient's
operating point is then the .noise one's; a first sample of some mV through the sections'
DC path left the extracted netlist's operating point unsolved).

The check's FFTs take a Hann taper (`taper: hann` of pavo.edges' density): on the extracted
netlist an untapered record leaked a slow component's power into the 5-15 kHz band (+3.4
dB; with the taper the leak is gone). The 10 kHz check's record is 16 ms at 2 µs steps:
about a hundred independent estimates in the band, its mean known to about 0.4 dB (4 ms,
26 of them, left 0.85 dB, too coarse for a 1 dB check). The 1 MHz check's record is 100 µs
at 20 ns: at 40 ns it read 1.0 dB low, at 20 and 10 ns 0.2 dB.

**ngspice's trnoise is not repeatable** (KIT_NOTES; the README's traps): `setseed` and
`.option seed` do not reach it. The records are drawn in the control section with `sgauss`
after `setseed` (repeatable), written with `wrdata`, and read back by XSPICE `filesource`
sources; a `reset` after writing makes them re-read the file. A placeholder file comes first
because the filesource opens its file at the first analysis.

**The reset's own noise replaces the 1 GΩ stand-in.** In the chopped transient the sense
nodes have no bias resistor (the static benches' noiseless 1 GΩ is lifted to 1e15 before the
transient); the real reset holds them. Its kT/C is what a release samples: per node and
frame a random level D from 20 ns after each release until the next reset, 0 while the
reset holds the node, in series with the sensor. A series step D moves the floating node by
D·Cs/Ctot (Cs = 2 C0 + Cp = 60 fF the sensor's side, Ctot = 140 fF the node, rst_diode's
bench node), so D = √(kT·Ctot)/Cs gives the node √(kT/Ctot) = 172 µV, rst_diode's kT/C.
The diodes' leakage shot noise, √(2qI) with I about a femtoampere, is 2 nV/√Hz on the node
at 10 kHz and is left out.

**The chopped noise band.** The chopped gain first, from its own noiseless run: a 1 mV
square-wave test signal in step with the modulation (as a sensor dC gives), the DC at the
demodulator's output over one frame. Then the noise run, without the test signal (its gaps
in the demodulator's rest slots made lines at 62.5 kHz and its multiples, which an FFT
reads as noise): the FFT (Hann taper) of the demodulator's output DP-DN, over the chopped
gain, averaged over 4-250 kHz. It is read before the low-pass, whose 157 kHz pole would take
the band's upper part down against the DC gain that refers it (on one record the density
over 4-76 kHz was the same before and after the low-pass, 136 and 132 nV/√Hz; over 157-250
kHz 117 and 64).

## The chopped noise, computed from the circuit (bench resp)

A random record cannot hold the noise row: the reset's kT/C, most of the figure, comes as
one random level per node and frame, so a record's figure moves with its seed. Over 400
draws of the tt responses (build-time study, numpy, white amplifier part) a 4-frame record
read 57 ± 24 nV/√Hz (0.5 % to 99.5 %: 20-131), 8 frames 61 ± 20 (28-128), 16 frames 62 ± 17,
32 frames 62 ± 12, 64 frames 63 ± 8 (42-84). The figure that holds the system row
noise_1mhz is therefore computed from the circuit, where the randomness is only in the
levels' variance, which is known:

- **The reset's share.** The chain is linear in the level each release leaves on each node,
  and the response to one release has the same shape every frame. Three noiseless transients
  of four frames (64.6 µs, 50 ns steps), each with the 1 mV test v_oc: run 0 with
  no level, run p with a 1 mV series level on SP from 897 ns on (a 1 ns step of the series
  source that it keeps: the next reset holds the node at VR and takes the level's effect
  away, as it takes each kT/C level away; a step back inside the reset stopped the extracted
  netlist's transient at ff), run n the same on SN. (p − 0) and (n − 0) at DP-DN are the responses h_p, h_n to a unit
  level: the step at the release, the servo chasing it, the node's return to VR at the next reset and
  the servo's unwinding over the next frame; the chopping ripple and the servo's start
  cancel in the difference. A fresh level of variance s² per node and frame gives the
  one-sided density 2 s² (|H_p|² + |H_n|²)/T_frame (edges measure `frame_noise`), averaged over
  4-250 kHz. The measure refuses a response whose rms over the record's last tenth is above
  1 % of its peak (the record too short for the servo at that corner: at ss_3v0_wcs on the
  extracted view a 48.6 µs record left 2 %); the four frames leave 0.3 % at worst.
- **The level's variance from the node's own capacitance.** A series level D moves the
  floating node by D Cs/Ctot (Cs = 2 C0 + Cp = 60 fF), so s² = kT Ctot/Cs² gives the node its
  kT/C. Ctot is the node's own, in the same netlist and view: Cs over the node's step 200 ns
  after the level (runs p and n), and a second way, a differential ac current into the nodes
  at 1 MHz (cross-check fa_c_node, 3 %; they agree to 0.03 %). The Miller multiplied Cgd of
  the input pair is in both: it holds the node's charge as the sensor's does.
- **The amplifier's share.** The held .noise at DP-DN (the frame's state at t = 0) from 1 kHz
  to 100 MHz, multiplied by the demodulator's pattern m(t) (+1 in D1, −1 in D2, 0 in the
  rest slots, read from the stand-in's phases in the same run): its baseband density is
  Σ |c_n|² S(|f − n/T_frame|) over the pattern's Fourier series (edges measure `chopped`),
  over (1 − r)², r = 1/16 the rest slots' share, in which DP-DN follows the low-pass's output,
  the baseband itself.
- Both shares are referred to v_oc by the chopped gain of run 0 (the output's DC over one
  frame, reset to reset) and add in power.

**What the decomposition leaves out.** (1) The amplifier's own noise that a release holds on
the node: the charge on the input pair's Cgd follows stage 1's output noise while the reset
conducts and keeps its value at the release. An estimate, not a run: 3.4 x 20 nV/√Hz over
about 40 MHz is 0.5 mV rms at stage 1's output, held on Cgd = 10.5 fF against the node's
154 fF, 37 µV rms per node against kT/C's 164: 5 % of the level's variance, 2.5 % of the
reset's share in amplitude. (2) The diodes' leakage shot noise, about 2 nV/√Hz at 10 kHz
(0.1 % in power). (3) The 1/(1 − r)² factor (1.14 in power) holds for the baseband; over
157-250 kHz the low-pass's output lags the baseband it follows, and there the factor lies
between 1 and 1.14: under 3 % of the amplifier's share in amplitude. (4) Nonlinearity: the
responses are read with a 1 mV series level, 2.4 times the kT/C level's sigma (0.42 mV), and scaled; the
1 mV test v_oc runs in all three runs, so the difference carries no signal. Two step sizes
and tolerances gave the same shares to 0.3 % (50 ns and 100 ns steps, reltol 1e-3 and 1e-4,
tt, schematic; the bench runs 50 ns at the default 1e-3, 95 s against 133 s at 1e-4).

**The record beside it (bench chop, the requirements' chopped transient FFT).** A random
record of 8 frames in CI (64 in `make full`, spec corners.record_frames) with the lumped
amplifier sources and the kT/C levels sized from the node's ac capacitance. The lumped
source sits in series with the sensor, where each release would sample it as it samples
kT/C (11.2 of 26.5 nV/√Hz of an amplifier-only record, by an outside study): a transistor's
noise is not sampled so. Its value at each release is held by a track-and-hold on RST's
timing and added back from 20 ns after the release (bench/noisy.cir): the sampled part is
taken out. The record is held against its own kT/C levels through bench resp's responses
(edges measure `superposed`, the same corner and view) plus the computed amplifier share,
in power at DP-DN (cross-check fa_noise_record, tolerance 0.6: the amplifier's random part
and its cross term with the reset's leave 0.50 at 99.9 % of seeds for 8 frames, and a record
twice or half the prediction in amplitude reads 3 or 0.75). Its own figure is printed beside
the computed one with its spread (noise_rec_ratio); it gates nothing.

**The residual offset.** Each of the 40 runs starts from its operating point (the sense
nodes at their reset level by `.ic`, the servo settled on that draw's DC offset), runs 37
µs, and the output's DC is its mean over the second frame, 21-37 µs: the servo needs the
first frame to move from its unchopped operating point to the chopped one (over the same 40
draws at tt the first frame read 12.5 µV at the sensor, the second 17.7, the third 17.6).
Steps of 50 ns at most (one draw gave the same second-frame mean to the microvolt as with
20 ns, in half the time). The same frame's mean at the amplifier's output (AP-AN), over the
same chopped gain, is the offset without the choppers; their ratio is the suppression. The
bench's own 1 mV test run gives the gain (the cross-check fa_chop_gain holds it against the
chopped-noise bench's). The Monte Carlo runs on the schematic in CI; `sysoff` gives the
nominal (mismatch-free) offset on both views: on the extracted netlist the layout's
asymmetry adds -12.4 µV at tt.

**No 1 TΩ shunt.** amp_a's decks carry `.option rshunt` for its mismatched samples at ss/3.0 V;
front_a's do not: every bench's operating point converges without it at the three CI
corners, and the reset or the off switch's own leakage sets the sense nodes.

## Meeting the noise row: candidates studied (issue 36)

The reset's share (59.9 of 63.9 nV/√Hz at tt on the schematic) must fall below the
amplifier's own (22.1) for the row to hold at every corner and view. Candidates were run with
bench resp's method on netlist copies carrying ideal elements (a desk study of issue 36's
session under build/, not committed; tt_3v3_typ, schematic; reset's share / total, nV/√Hz):

| candidate | reset's share | total | what it changes |
|---|---:|---:|---|
| as drawn: continuous servo, τ about 3.9 µs | 59.9 | 63.9 | |
| the servo's integrator on only while the reset holds the nodes (RST, 250 ns a frame), held otherwise, integrating caps ÷16, ÷8 (its gm outputs parked on a copy of VCM while held, ideal switches) and ÷16, ÷8, ÷4 (its currents steered into the caps only in the window, ideal sources) | 103.7 | 106.1 | offset_loop gated, amp_a and front_a wiring |
| a frame whose demodulator pattern has zero first moment (the phase order reversed in half the frame), servo as drawn | 64.6 | 68.5 | clkgen's logic |
| the same with the gated servo ÷16 (parked or steered) | 153.6 | 155.5 | |
| DP-DN shorted while neither demodulator phase conducts (the rest slots read 0, not the low-pass's output), servo as drawn | 63.4 | 67.6 | chop_demod |
| the gated servo ÷16 (parked or steered) or ÷8 (parked) and DP-DN shorted in the rest slots | 79.0 | 82.4 | both |

The gated servo, which an earlier outside study put at 10.8 nV/√Hz for the reset's share (its
window the demodulator's 1 µs rest, caps ÷16), gave 103.7 here whatever its capacitors. The
response to one level, averaged over each half-period slot (÷16, parked), shows two leaks:

- **The rest slots.** With the servo held, the level stays at the DDA's output to the end of
  its frame; after the next frame's first slot (D1) the demodulator rests for two slots, and
  its output there follows the low-pass's, which the last D1 slot left at +0.20 of the level:
  +2.56 in each rest slot against ±12.8 in the active ones. Shorting DP-DN in the rest slots
  takes this away (the slots read 0) and the reset's share falls to 79.0. With the continuous
  servo the level is gone before the frame ends, and the same short changed nothing (63.4).
- **The DDA's output is not constant through the frame** under the gated model: the level's
  square wave at DP-DN is ±12.8 over 1.5-4.5 µs and 10.75-16.5 µs but ±10.2 in between, and
  the first D2 slot reads 11.8: the unbalanced slots leave about a quarter of one slot's
  level in the band per frame. Its cause (the ideal gating's held nodes, or the DDA's own
  response) is not found.

**The window after the release does meet it (the study's last result, not built).** With the
servo integrating from the reset's start to the demodulator's first D2 (627-1500 ns, a new
clkgen output pair W/WB, and P1's pulse in that rest slot removed), it nulls each fresh kT/C
level before demodulation, as a correlated double sampler. Steered at transistor level (every
gm current switched between the caps and a dump replica at VCM, 2u/1u pairs), degeneration
strings of 2 segments, integrating caps 8.84 x 8.84 um (2 x 118 fF, about 1100 um2 of MIM
saved), the electrodes shorted over the window (symmetric swing, ±14 mV for 1 mV of v_oc),
schematic, tt / ss / ff: reset's share 3.6 / 10.6 / 0.6, amplifier's 22.2 / 23.9 / 20.6, the
gated servo's own sampled noise estimated 8.1 / 7.8 / 8.4 (an extension of the method, not
checked by a record), total 23.9 / 27.3 / 22.3 nV/√Hz; a 10 mV input offset is gone to
0.1 mV within 2-3 frames at every corner; three mismatch draws at tt leave under 0.7 mV. The
responses kept 1-5 % of their peak at 48.6 us (bench resp would refuse them: a longer record).
Open: the two bias rails of the switch drivers (ideal sources in the study), start-up from
arbitrary cap voltages, the short's charge injection, the extracted view, and clkgen's new
outputs. Its files are the study's under build/study_servo/ (not committed); this is the
design to build next, with clkgen, offset_loop, amp_a, chop_mod and front_a redrawn.

## What is measured (see the datasheet and the closing notes for the figures)

The system rows this block measures (block.yaml `measures`): noise_1mhz (the chopped
noise), offset_mc40, bw_unchopped, idd_total. Each is a line of the system row in `make
check` and `make unmet`, held to the system limit; a miss is listed and fails CI only after
a release, as every item of the brief still open.

## Short of what the issue asks

- The chopped noise misses the system row at every CI corner and view (the README's table):
  the reset's share is most of it. No candidate studied meets it yet (below: meeting the
  noise row).
- The whole netlist with the real clkgen has no operating point: every bench runs a
  stand-in, and there is no CACE bench (cace/README.md; test_cace lists it as a miss).
- On the extracted netlist the 16 ms transient of trnlf stalls at 7.989 ms and ngspice
  aborts it (tt; the same with every node saved and with two saved): CI runs the noise
  checks on the schematic only, and the full form fails there until the cause is found.
- The Monte Carlo runs on the schematic only in CI (its extracted runs are the full form's).
- PSRR and CMRR are held figures (every switch in one state), at 1 MHz and 10 kHz; their
  chopped baseband values, which need a transient with a ripple on VDD, are not built.
- Sensor-offset attenuation waits for the attenuator (the issue).

## Planted faults

- tail_quarter: dda_in's tail M5 at a quarter, in the chain. A listed miss: the chain's rows
  do not tell it (its header gives the figures).
- switch_4x: chop_mod's phase-1 transmission gate 4x wide, caught by the offset row or
  listed (its header).
- wl_step and port_swap: the LVS damages every block gets.
