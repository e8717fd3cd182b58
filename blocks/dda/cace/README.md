# dda CACE datasheet (CACE 2.13, datasheet format 5.2)

## What is where

- `datasheet.in.yaml`: the hand-written datasheet template, the one file to edit here. Pins (12), conditions,
  parameters, testbench names and paths are written out; every spec-bound value is a reference to
  `spec/spec.yaml`:
  - limits: `maximum: {value: "spec:idd.max"}`, `minimum: {value: "spec:k1.min"}` (`spec:<row id>.<min|max>`
    of this block's rows: `idd.max`, `cm_err.max`, `gain.min|max`, `bandwidth.min`, `k1.min|max`, `k2.min|max`,
    `aux1_range.min`, `noise.max`, `offset_out.max`, `swing.min`);
  - condition lists: `enumerate: spec:corners.mos`, `spec:corners.vdd`, `spec:corners.cap` (`spec:corners.res`
    is the same list: the rppd corner follows the cap corner);
  - Monte Carlo: `mc_samples: {typical: spec:mc_runs}` (the form's run count), `mc_seed: {typical: spec:mc_seed}`.

  An unknown reference (or a limit the spec row does not have) is an error naming the template and the key.
- `not_in_cace` (top-level key of the template): the spec rows with limits that this sheet does not measure,
  each with its reason. One row: `cm_pm` (see below). CACE 2.13 ignores top-level keys it does not know (the
  sheet was read and run with it, no warning), so `pavo/cace_sheet.py` writes it through unchanged.
- `dda.yaml` (short form: MOS tt/ss/ff x VDD 3.0/3.3/3.6 x cap/res typ/wcs/bcs = 27 condition sets as CACE
  enumerates a product; a run narrows it to the 3 CI corners, one sheet each) and `dda_full.yaml` (full form: tt/ss/ff/sf/fs x 3 x 3 = 45 sets): written by
  `pavo/cace_sheet.py` from the template and the spec (`make cases`, `python -m pavo cases --block dda`).
  Do not edit them.
- `templates/tb_op.sch`, `tb_ac.sch`, `tb_noise.sch`, `tb_mc_offset.sch`, `tb_swing.sch`: xschem testbenches
  (CACE substitutes `CACE\{name\}` in the .sch, then netlists it with xschem). They are the plain ngspice decks
  of `pavo/benches.py` in xschem form: same corner libraries (`*_mismatch` sections for the Monte Carlo),
  `.option rshunt=1e12`, `set num_threads=1`, 300 fF on each output, and the same front ends
  (`blocks/dda/bench/`):
  - `tb_op`, `tb_ac`, `tb_mc_offset`, `tb_swing`: the `direct` front end: ideal differential drive `Vid`
    around Vcm = 1.4 V at INP/INN (`Ep`, `En`), the aux inputs at the DUT's own VCM output (net `vcmo`) plus
    ideal differential sources `Vx1` (A1P/A1N) and `Vx2` (A2P/A2N) through VCVS, and the cmloop bench's
    common-mode current sources `Icmp`/`Icmn` (dc 0 ac 0, off);
  - `tb_noise`: the `sensor` front end: the MEMS sensor (per sense node C0+dC from +Vm, C0-dC from -Vm,
    Cp = 20 fF to ground; INN mirrored; C0 = 20 fF, dC = 1 fF as `pavo/sensor.py`), each sense node biased by
    1 GOhm to Vcm, NOISY; the aux inputs at `vcmo` (zero-gain VCVS), undriven, so their pairs' noise is in the
    figure.

  The DUT's NB and VCM pins are outputs: NB is left open, VCM feeds the aux inputs' VCVS, as in the plain decks.

## Parameters and the spec rows they hold

| parameter | bench | result (unit) | spec row |
|---|---|---|---|
| idd | tb_op | `idd` (uA), `cm_err` = \|Vout,cm - V(VCM)\| (mV) | idd, cm_err |
| gain | tb_ac | `gain_1m` (dB), `bw` (MHz), `k1`, `k2` (dB), `aux1_range` (V) | gain, bandwidth, k1, k2, aux1_range |
| noise | tb_noise | `vn_in` (nV/√Hz) | noise |
| offset | tb_mc_offset | `offset_3s` (mV, output offset) | offset_out |
| swing | tb_swing | `swing` (V) | swing |

- gain: `ac dec 40 1k 1g` with Vid at AC 1 (10 kHz and 1 MHz on grid points), gain at fgain = 1 MHz, `bw` where
  the gain falls 3 dB below its 10 kHz value; then `ac lin 1` at fgain with Vx1, then Vx2 at AC 1:
  k1 = dB(Vout/V(a1p,a1n)) - gain_1m, k2 likewise (out = A [(INP-INN) + k1 (A1P-A1N) + k2 (A2P-A2N)]);
  then, as `ac.ctl`, AUX1's reach: `dc Vx1 -1 1 0.05` (inputs at Vcm, AUX2 at vcmo), `aux1_range` =
  min(Vout at +1 V, -Vout at -1 V) (`aux1_pos`, `aux1_neg` information): the most DDA output offset the
  servo can cancel through AUX1. It rides on tb_ac (the plain deck's bench) rather than a testbench of its
  own: one more analysis per condition set, no extra netlist.
- swing: `dc Vid -60m 60m 0.5m`; A0 = slope at the origin; the 1 % compression point is where
  Vout/(A0 Vin) falls to 0.99; `swing` = the smaller of the two polarities (`swing_pos`, `-swing_neg`).
- The stretch rows (`psrr_*`, `cmrr_*`) have no limits and are not measured here; `area` is a layout report
  row (the `area` parameter, magic, from `build/dda/layout/dda.gds`).

## The noise reference

As the plain noise deck, `vn_in` is referred to the sensor's open-circuit differential voltage
v_oc = 4 dC Vm / (2 C0 + Cp). With Vm an AC-1 source:

    vn_in   = onoise / |V(outp,outn)/V(vm)| x 4 dC / (2 C0 + Cp)          [nV/√Hz, limit spec:noise.max]
    vn_node = onoise / |V(outp,outn)/V(inp,inn)|                            [nV/√Hz, information only]
    cn_in   = vn_in x (2 C0 + Cp) / (4 Vm),  Vm = 1 V (condition vm)         [zF/√Hz, information only]

`Vm` is written `0 ac 1`, not `dc 0 ac 1` as in the plain deck: the bench declares `.param c0 dc cp`, and
ngspice replaced the token `dc` on the source line by the parameter's value (its echo:
`vm vm 0 1.000000000000000e-15 0 ac 1`, "unknown parameter (0)", no simulation run).

## Offset (Monte Carlo)

As the plain mc deck: `setseed mc_seed` once, then per sample `reset` (re-draws the `*_mismatch` libraries),
`op` at Vid = 0 (the output offset v(outp)-v(outn) the DC loop must cancel) and at Vid = 1 mV;
`offset_3s` = |mean| + 3 sigma (sample sigma, n-1) of the output offset, in mV. All samples run in one ngspice
process (a `while` loop), not as CACE `collate: iterations` runs with `setseed CACE\{iterations\}`: only the
plain deck's seed and order give the plain deck's samples, and 40 samples of another seed differ by far more
than the 2 % the comparison allows (KIT_NOTES). Information: `offset_in_3s` (the output offset over each
sample's gain from the 1 mV step) and `cm_err_3s` (output CM - V(VCM)). Per condition set,
`parameters/offset/run_NN/offset_samples.txt` lists vout0, vout1, vin and cme per sample.

## Not measured by CACE: cm_pm

`cm_pm` (common-mode loop phase margin, min 45 deg) needs the loop broken inside the DUT: the cmloop bench
moves the gate net CS of the CMFB pair (instances XMC1*) to a probe node with a Middlebrook/Tian double
injection (`blocks/dda/block.yaml` `probe`). CACE includes the DUT netlist unchanged as one instance, so no
CACE testbench can open that loop. The row is held by the plain cmloop deck only; the template names it in
`not_in_cace`, and `tests/test_cace.py` accepts a limited row's absence only from that list.

## Run (offline)

From the project: `pavo.cace_sheet.run(spec, "dda", "short")`, or `python -m pavo datasheet --block dda`
(also writes `docs/dda_cace.md`).
By hand, from `blocks/dda`:

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    ../../.venv/bin/cace cace/dda.yaml -s schematic -j 3 -p idd gain noise offset swing --max-runs 3 --no-progress-bar   # ~3 min
    ../../.venv/bin/cace cace/dda_full.yaml -s schematic -j 3 -p idd gain noise offset swing --max-runs 3 --no-progress-bar
    ../../.venv/bin/cace cace/dda.yaml -s layout -p area drc lvs -j 3 --no-progress-bar   # needs build/dda/layout/dda.gds

`-s schematic` is required for simulations: the CLI default (`best`) extracts an RC netlist from the layout first.
CACE netlists `schematic/dda.sch` from `blocks/dda/schematic`, so the subcell reference
`../../dda_in/schematic/dda_in.sym` resolves as in `pavo/schematic.py`. Outputs go to
`build/dda/cace/{netlist,runs}`; summary: `build/dda/cace/runs/<corner>/RUN_*/summary.md` (the full form: `runs/full/`), per parameter
`parameters/<name>/simulation_summary.{md,csv}` (results in SI units, 4 digits), per condition set
`parameters/<name>/run_NN/`. Before the paired runs, CACE's product of the short form took 182 s here (27 sets x 5 parameters, -j 3; one 40-sample
Monte Carlo set takes about 16 s). Read the Status column of summary.md, not only the exit code
(`pavo.cace_sheet.run` checks both).

## Checks (tests/test_cace.py)

- both yamls equal a fresh fill; every limit of every spec row sits at a CACE limit of the same kind with the
  spec's value and unit, except the rows named in `not_in_cace` (which must be limited rows of this block,
  held by no CACE result, each with a reason); no simulated result carries a limit of its own; the condition
  lists and mc_samples/mc_seed equal the spec's; the conditions that pick the kit's corner libraries are the
  enumerated ones;
- sensor, load and bias conditions equal `pavo/sensor.py` and `blocks/dda/block.yaml` (vcm 1.4 V, cload 300 fF);
- CACE's short form, run on the schematic, agrees within 2 % with the plain ngspice decks at the CI corners
  (tt_3v3_typ, ss_3v0_wcs, ff_3v6_bcs): idd, cm_err, gain at 1 MHz, -3 dB bandwidth, k1, k2, aux1_range, vn_in,
  output offset |mean|+3 sigma and swing (seen: 0.15 % at worst, the output offset at ss_3v0_wcs; aux1_range
  0.06 %; the CSV's 4 digits). The table is written to
  `build/dda/cace/runs/plain_ngspice_compare.md`.
