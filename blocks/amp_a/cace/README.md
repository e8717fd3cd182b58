# amp_a CACE datasheet (CACE 2.13, datasheet format 5.2)

## What is where

- `datasheet.in.yaml`: the hand-written datasheet template, the one file to edit here. Pins (10), conditions,
  parameters, testbench names and paths are written out; every spec-bound value is a reference to
  `spec/spec.yaml`:
  - limits: `maximum: {value: "spec:idd.max"}`, `minimum: {value: "spec:hp.min"}` (`spec:<row id>.<min|max>`
    of this block's rows: `idd.max`, `cm_err.max`, `gain.min|max`, `hp.min|max`, `bandwidth.min`,
    `k2.min|max`, `noise.max`, `offset_out.max`);
  - condition lists: `enumerate: spec:corners.mos`, `spec:corners.vdd`, `spec:corners.cap` (`spec:corners.res`
    is the same list: the rppd/rhigh corner follows the cap corner);
  - Monte Carlo: `mc_samples: {typical: spec:mc_runs}` (the form's run count), `mc_seed: {typical: spec:mc_seed}`.

  An unknown reference (or a limit the spec row does not have) is an error naming the template and the key.
- `not_in_cace` (top-level key of the template): the spec rows with limits that this sheet does not measure,
  each with its reason: `gain_dev` and `loop_pm` (see below). CACE 2.13 ignores top-level keys it does not
  know, so `pavo/cace_sheet.py` writes it through unchanged.
- `amp_a.yaml` (short form: MOS tt/ss/ff x VDD 3.0/3.3/3.6 x cap/res typ/wcs/bcs = 27 condition sets as CACE
  enumerates a product; a run narrows it to the 3 CI corners, one sheet each) and `amp_a_full.yaml` (full form: 45 sets): written by `pavo/cace_sheet.py` from the
  template and the spec (`make cases`, `python -m pavo cases --block amp_a`). Do not edit them.
- `templates/tb_op.sch`, `tb_ac.sch`, `tb_noise.sch`, `tb_mc_offset.sch`: xschem testbenches (CACE substitutes
  `CACE\{name\}` in the .sch, then netlists it with xschem). They are the plain ngspice decks of
  `pavo/benches.py` and `blocks/amp_a/bench/` in xschem form: same corner libraries (`*_mismatch` sections for
  the Monte Carlo), `.option rshunt=1e12`, `set num_threads=1`, 300 fF on each output, and the same front ends.
  The servo is closed inside the DUT in every bench (XOL's outputs on XDDA's AUX1, crossed):
  - `tb_op`, `tb_ac`, `tb_mc_offset`: the `direct` front end: ideal differential drive `Vid` around
    Vcm = 1.4 V at INP/INN (`Ep`, `En`), the AUX2 port at the DUT's own VCM output (net `vcmo`) plus an ideal
    differential source `Vx2` through VCVS, and the common-mode current sources `Icmp`/`Icmn` (dc 0 ac 0, off);
  - `tb_noise`: the `sensor` front end: the MEMS sensor (per sense node C0+dC from +Vm, C0-dC from -Vm,
    Cp = 20 fF to ground; INN mirrored; C0 = 20 fF, dC = 1 fF as `pavo/sensor.py`), each sense node biased by
    1 GOhm to Vcm, NOISY; AUX2 at `vcmo` (zero-gain VCVS), undriven.

  The DUT's NB and VCM pins are outputs: NB is left open, VCM feeds the AUX2 VCVS, as in the plain decks.

The DUT is hierarchical: `schematic/amp_a.sch` places `../../dda/schematic/dda.sym` (XDDA) and
`../../offset_loop/schematic/offset_loop.sym` (XOL), and dda places `../../dda_in/schematic/dda_in.sym`. CACE
netlists `amp_a.sch` with xschem from `blocks/amp_a/schematic` (its working directory), so these references
resolve as in `pavo/schematic.py`, and the one DUT netlist `build/amp_a/cace/netlist/schematic/amp_a.spice`
holds the three subcircuits (as dda's sheet with its dda_in subcell). CACE regenerates that netlist on every
run, so an edit of dda.sch or offset_loop.sch is seen.

## Parameters and the spec rows they hold

| parameter | bench | result (unit) | spec row |
|---|---|---|---|
| idd | tb_op | `idd` (uA), `cm_err` = \|Vout,cm - V(VCM)\| (mV) | idd, cm_err |
| gain | tb_ac | `gain_1m` (dB), `hp` (kHz), `bw` (MHz), `k2` (dB) | gain, hp, bandwidth, k2 |
| noise | tb_noise | `vn_in` (nV/√Hz) | noise |
| offset | tb_mc_offset | `offset_3s` (mV, output offset, servo closed) | offset_out |

- gain: as `bench/ac.ctl`, `ac dec 40 10 1g` with Vid at AC 1: the closed-loop band-pass; `gain_1m` at fgain =
  1 MHz, `gain_max` its maximum, `hp` where the gain rises through gain_max - 3 dB (the servo's corner), `bw`
  where it last falls through it; then `ac lin 1` at fgain with Vx2 at AC 1: k2 = dB(Vout/V(a2p,a2n)) -
  gain_1m.
- noise: as the plain noise deck, referred to the sensor's open-circuit voltage (see dda's README, "The noise
  reference"): vn_in = onoise / |V(outp,outn)/V(vm)| x 4 dC/(2 C0 + Cp) at fnoise = 1 MHz. `Vm` is `0 ac 1`, not
  `dc 0 ac 1` (the bench's `.param dc` would replace the token).
- offset: as `bench/mc.ctl`, `setseed mc_seed` once, then per sample `reset` (re-draws the `*_mismatch`
  libraries of every device of the DDA and the servo) and `op` at Vid = 0 with the servo closed;
  `offset_3s` = |mean| + 3 sigma (sample sigma, n-1) of v(outp)-v(outn), in mV. All samples run in one
  ngspice process (a `while` loop), for the plain deck's seed and order (see dda's README). Information:
  `aux1_3s`, the servo's output V(A1P)-V(A1N) (how far into the dda's aux1_range reach the servo works),
  and `cm_err_3s`. Per condition set, `parameters/offset/run_NN/offset_samples.txt` lists vout0, va1 and cme
  per sample.
- `area` is a layout report row (the `area` parameter, magic, from `build/amp_a/layout/amp_a.gds`).

## Not measured by CACE: gain_dev and loop_pm

Both rows read the servo's loop gain T: `gain_dev` = |20 log |1/(1+T)|| at 1 MHz (max 0.1 dB), `loop_pm` its
phase margin (min 45 deg). T needs the loop broken inside the DUT: the loop bench moves the DDA's AUX1 gates
(nets A1P/A1N of XDDA) to probe nodes with a differential Middlebrook/Tian double injection
(`blocks/amp_a/block.yaml` `probe`). CACE includes the DUT netlist unchanged as one instance, so no CACE
testbench can open that loop. The rows are held by the plain loop deck only; the template names them in
`not_in_cace`, and `tests/test_cace.py` accepts a limited row's absence only from that list. (The closed-loop
`hp` corner, which CACE does measure, is cross-checked against T's unity crossing by the plain decks, `hp`.)

## Run (offline)

From the project: `pavo.cace_sheet.run(spec, "amp_a", "short")`, or `python -m pavo datasheet --block amp_a`
(also writes `docs/amp_a_cace.md`). By hand, from `blocks/amp_a`:

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    ../../.venv/bin/cace cace/amp_a.yaml -s schematic -j 3 -p idd gain noise offset --max-runs 3 --no-progress-bar   # ~4.5 min
    ../../.venv/bin/cace cace/amp_a.yaml -s layout -p area drc lvs -j 3 --no-progress-bar   # needs build/amp_a/layout/amp_a.gds

`-s schematic` is required for simulations: the CLI default (`best`) extracts an RC netlist from the layout first.
Outputs go to `build/amp_a/cace/{netlist,runs}`; summary: `build/amp_a/cace/runs/<corner>/RUN_*/summary.md` (the full form: `runs/full/`), per
parameter `parameters/<name>/simulation_summary.{md,csv}` (results in SI units, 4 digits), per condition set
`parameters/<name>/run_NN/`. Before the paired runs, CACE's product of the short form took 273 s here (27 sets x 4 parameters, -j 3; the 27 40-sample
Monte Carlo sets take most of it, about 30 s each). Read the Status column of summary.md, not only the
exit code (`pavo.cace_sheet.run` checks both).

## Checks (tests/test_cace.py)

- both yamls equal a fresh fill; every limit of every spec row sits at a CACE limit of the same kind with the
  spec's value and unit, except `gain_dev` and `loop_pm` (named in `not_in_cace`); no simulated result
  carries a limit of its own; the condition lists and mc_samples/mc_seed equal the spec's; the conditions that
  pick the kit's corner libraries are the enumerated ones;
- sensor, load and bias conditions equal `pavo/sensor.py` and `blocks/amp_a/block.yaml` (vcm 1.4 V,
  cload 300 fF);
- CACE's short form, run on the schematic, agrees within 2 % with the plain ngspice decks at the CI corners
  (tt_3v3_typ, ss_3v0_wcs, ff_3v6_bcs): idd, cm_err, gain at 1 MHz, hp, bandwidth, k2, vn_in and the output
  offset |mean|+3 sigma (seen: 0.03 % at worst, idd; the CSV's 4 digits). The table is written to
  `build/amp_a/cace/runs/plain_ngspice_compare.md`.
