# dda_in CACE datasheet (CACE 2.13, datasheet format 5.2)

## What is where

- `datasheet.in.yaml`: the hand-written datasheet template, the one file to edit here. Pins, conditions,
  parameters, testbench names and paths are written out; every spec-bound value is a reference to
  `spec/spec.yaml`:
  - limits: `maximum: {value: "spec:noise.max"}`, `minimum: {value: "spec:gain.min"}` (`spec:<row id>.<min|max>`
    of this block's rows: `idd.max`, `gain.min`, `gain.max`, `bandwidth.min`, `noise.max`, `offset.max`);
  - condition lists: `enumerate: spec:corners.mos`, `spec:corners.vdd`, `spec:corners.cap` (`spec:corners.res`
    is the same list: the rppd corner follows the cap corner);
  - Monte Carlo: `mc_samples: {typical: spec:mc_runs}` (the form's run count), `mc_seed: {typical: spec:mc_seed}`.

  An unknown reference (or a limit the spec row does not have) is an error naming the template and the key.
- `dda_in.yaml` (short form: MOS tt/ss/ff x VDD 3.0/3.3/3.6 x cap/res typ/wcs/bcs = 27 condition sets as CACE
  enumerates a product; a run narrows it to the 3 CI corners, one sheet each) and `dda_in_full.yaml` (full form: tt/ss/ff/sf/fs x 3 x 3 = 45 sets): written by
  `pavo/cace_sheet.py` from the template and the spec (`make cases`, `python -m pavo cases`). Do not edit them.
  `pavo/cace_sheet.py` knows nothing of dda_in: a new block adds its own `cace/` folder.
- `templates/tb_op.sch`, `tb_ac.sch`, `tb_noise.sch`, `tb_mc_offset.sch`: xschem testbenches (CACE substitutes
  `CACE\{name\}` in the .sch, then netlists it with xschem). They are the plain ngspice decks of
  `pavo/benches.py` in xschem form: same corner libraries, `.option rshunt=1e12`, and the same front ends
  (`blocks/dda_in/bench/`):
  - `tb_op`, `tb_mc_offset`: ideal differential drive `Vid` around Vcm (the `direct` front end);
  - `tb_ac`, `tb_noise`: the MEMS sensor (per sense node C0+dC from +Vm, C0-dC from -Vm, Cp = 20 fF to
    ground; INN mirrored; C0 = 20 fF, dC = 1 fF as `pavo/sensor.py`), each sense node biased by 1 GOhm to
    Vcm = 1.4 V, NOISY (its noise is part of every noise figure);
  - 200 fF on each output; `ac dec 40 10k 1g` as the plain ac deck.

## The noise reference

`vn_in` (the spec's noise row) is referred to the sensor's open-circuit differential voltage
v_oc = 4 dC Vm / (2 C0 + Cp), not to the amplifier's sense nodes. With Vm an AC-1 source:

    vn_in   = onoise / |V(outp,outn)/V(vm)| x 4 dC / (2 C0 + Cp)          [nV/√Hz, limit spec:noise.max]
    vn_node = onoise / |V(outp,outn)/V(inp,inn)|                            [nV/√Hz, information only]
    cn_in   = vn_in x (2 C0 + Cp) / (4 Vm),  Vm = 1 V (condition vm)         [zF/√Hz, information only]

`vn_node` is lowered by the input pair's Miller feedback (KIT_NOTES) and never holds a limit. CACE 2.13 has no
zepto prefix: the bench writes `cn_in` already in zF/√Hz and CACE passes the unit through unchanged (every
other result is written in SI and scaled by its unit prefix).
`gain_oc` (tb_ac) is the gain from v_oc, also information.

## Offset (Monte Carlo)

As the plain mc deck: `setseed mc_seed`, then per sample `reset` (re-draws the `*_mismatch` libraries),
`op` at Vid = 0 and at Vid = 1 mV; offset = Vout(0) / ((Vout(1 mV) - Vout(0)) / 1 mV); `offset_3s` =
|mean| + 3 sigma (sample sigma, n-1). At the same corner the samples are those of the plain deck
(`parameters/offset/run_NN/offset_samples.txt` lists vout0, vout1 and offs per sample).

## Run (offline)

From the project: `python -m pavo datasheet` (writes `docs/dda_in_cace.md`) or `pavo.cace_sheet.run(spec, "dda_in", "short")`.
By hand, from `blocks/dda_in`:

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    ../../.venv/bin/cace cace/dda_in.yaml -s schematic -j 3 -p idd gain noise offset --max-runs 3 --no-progress-bar   # ~25 s
    ../../.venv/bin/cace cace/dda_in_full.yaml -s schematic -j 3 -p idd gain noise offset --max-runs 3 --no-progress-bar
    ../../.venv/bin/cace cace/dda_in.yaml -s layout -p area drc lvs -j 3 --no-progress-bar   # needs build/dda_in/layout/dda_in.gds

`-s schematic` is required for simulations: the CLI default (`best`) extracts an RC netlist from the layout first.
Outputs go to `build/dda_in/cace/{netlist,runs}`; summary: `build/dda_in/cace/runs/<corner>/RUN_*/summary.md` (the full form: `runs/full/`), per parameter
`parameters/<name>/simulation_summary.{md,csv}` (results in SI units), per condition set `parameters/<name>/run_NN/`
(`conditions.yaml`, the `.data` file, ngspice output). Read the Status column of summary.md: CACE 2.13's CLI exited 2
on a failed limit here, but an exit code is not a verdict (`pavo.cace_sheet.run` checks both).

## Checks (tests/test_cace.py)

- both yamls equal a fresh fill; every limit of every spec row sits at a CACE limit of the same kind with the spec's
  value and unit, no simulated result carries a limit of its own; the condition lists and mc_samples/mc_seed equal
  the spec's; the conditions that pick the kit's corner libraries are the enumerated ones;
- sensor, load and bias conditions equal `pavo/sensor.py` and `blocks/dda_in/block.yaml`;
- CACE's short form, run on the schematic, agrees within 2 % with the plain ngspice decks at the CI corners
  (tt_3v3_typ, ss_3v0_wcs, ff_3v6_bcs, one CACE sheet each): idd, gain at 1 MHz, -3 dB bandwidth, vn_in and
  offset |mean|+3 sigma. The table is written to `build/dda_in/cace/runs/plain_ngspice_compare.md`.
