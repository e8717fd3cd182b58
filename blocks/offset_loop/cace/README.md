# offset_loop CACE datasheet (CACE 2.13, datasheet format 5.2)

## What is where

- `datasheet.in.yaml`: the hand-written datasheet template, the one file to edit here. Pins (8), conditions,
  parameters, testbench names and paths are written out; every spec-bound value is a reference to
  `spec/spec.yaml`:
  - limits: `maximum: {value: "spec:idd.max"}`, `minimum: {value: "spec:gm.min"}` (`spec:<row id>.<min|max>`
    of this block's rows: `gm.min|max`, `f_int.min|max`, `a0.min`, `lin.min`, `out_range.min`, `cm_err.max`,
    `offset.max`, `idd.max`);
  - condition lists: `enumerate: spec:corners.mos`, `spec:corners.vdd`, `spec:corners.cap` (`spec:corners.res`
    is the same list: the rppd/rhigh corner follows the cap corner);
  - Monte Carlo: `mc_samples: {typical: spec:mc_runs}` (the form's run count), `mc_seed: {typical: spec:mc_seed}`.

  An unknown reference (or a limit the spec row does not have) is an error naming the template and the key.
- `not_in_cace` (top-level key of the template): the spec rows with limits that this sheet does not measure,
  each with its reason. One row: `cm_pm` (see below). CACE 2.13 ignores top-level keys it does not know, so
  `pavo/cace_sheet.py` writes it through unchanged.
- `offset_loop.yaml` (short form: MOS tt/ss/ff x VDD 3.0/3.3/3.6 x cap/res typ/wcs/bcs = 27 condition sets as
  CACE enumerates a product; a run narrows it to the 3 CI corners, one sheet each) and `offset_loop_full.yaml` (full form: 45 sets): written by `pavo/cace_sheet.py`
  from the template and the spec (`make cases`, `python -m pavo cases --block offset_loop`). Do not edit them.
- `templates/tb_op.sch`, `tb_gm.sch`, `tb_ac.sch`, `tb_range.sch`, `tb_mc_offset.sch`: xschem testbenches
  (CACE substitutes `CACE\{name\}` in the .sch, then netlists it with xschem). They are the plain ngspice decks
  (`pavo/benches.py`, `blocks/offset_loop/bench/`) in xschem form: same corner libraries (`*_mismatch`
  sections for the Monte Carlo), `.option rshunt=1e12`, `set num_threads=1`, and the same front ends:
  - common to both: NB from a replica of dda_in's reference, 8 rppd 0.5u x 48u in series (`XRB1`..`XRB8`,
    body at vss) from their own supply `Vddr` (= VDD) into an nmos diode 8u/2u (`XMNB`), so NB moves over
    corners as in amp_a and Idd is the block's own; the inputs driven by an ideal differential source `Vid`
    around `vcmo` = vdd - 1.0 V (`Vcmo`, a source expression of the corner's VDD: the bench declares
    `.param vdd=CACE\{vdd\}` as the plain decks' `.param vdd`), the stand-in of the DDA's output common mode
    and of its VCM pin, which also feeds the DUT's VCM; `Vcm` (block.yaml vcm, 2.3 V) is a source no front
    end uses, as in the plain decks. The replica stands before the DUT in the netlist, as in the plain decks,
    so the Monte Carlo draws its mismatch in the same order;
  - `tb_op`, `tb_ac`, `tb_range`: the `direct` front end, outputs free into CL = 30 fF each (the DDA's AUX1
    gates), the differential current sources `Icp` (into OUTP) and `Icn` (out of OUTN) and the common-mode
    ones `Icmp`/`Icmn` (all dc 0 ac 0, off unless a bench turns them on);
  - `tb_gm`, `tb_mc_offset`: the `held` front end, outputs held at vcmo by 0 V sources `Vop`/`Von` (the
    short-circuit output current).

## Parameters and the spec rows they hold

| parameter | bench | result (unit) | spec row |
|---|---|---|---|
| idd | tb_op | `idd` (uA), `cm_err` = \|Vout,cm - V(VCM)\| (mV) | idd, cm_err |
| gm | tb_gm | `gm` (uA/V), `lin` (V) | gm, lin |
| integrator | tb_ac | `f_int` (kHz), `a0` (dB), `c_int` (pF, information) | f_int, a0 (cap: report) |
| range | tb_range | `out_range` (V) | out_range |
| offset | tb_mc_offset | `offset_3s` (mV, input offset) | offset |

- gm: `dc Vid -2.001 2.001 4m`, the current into the integrating capacitor (i(Vop) - i(Von))/2, `gm` its slope
  at 0 (interpolated: the grid misses 0); `lin` the smallest |vid| where the current falls 10 % below gm vid,
  or the sweep's end if it never does (`lin_pos`, `lin_neg`); `gm_ac` the same slope from `ac lin 1 1k 1k`
  (information).
- integrator: `ac dec 20 0.1 100meg` with Vid at AC 1, H = (OUTP-OUTN)/(INP-INN); `a0` = dB(H) at fa0 = 0.1 Hz,
  `f_int` where dB(H) falls through 0; then Vid off, `Icp`/`Icn` at AC 1 and `ac lin 1` at fcap = 100 kHz:
  `c_int` = 1/(2 pi fcap |V(outp,outn)|), the floating cap_cmim pair with the compensation caps and the load as
  the differential mode sees them (the spec's `cap` report row, no limit).
- range: `dc Vid -20m 20m 0.05m`, the outputs free; `out_range` = the differential output where the static
  slope has fallen to half its peak, the smaller polarity (`out_pos`, `out_neg`; `slope_max` the peak, V/V).
- offset: as the plain mc deck, `setseed mc_seed` once, then per sample `reset` (re-draws the `*_mismatch`
  libraries, the replica's devices included), `op` at vid = 0 and at 10 mV, outputs held; the input offset
  -i0 x 10 mV/(i1 - i0); `offset_3s` = |mean| + 3 sigma (sample sigma, n-1), in mV. All samples run in one
  ngspice process (a `while` loop), for the plain deck's seed and order (see dda's README). Per condition set,
  `parameters/offset/run_NN/offset_samples.txt` lists vos, i0 and gm per sample.
- `area` is a layout report row (the `area` parameter, magic, from `build/offset_loop/layout/offset_loop.gds`).

## Not measured by CACE: cm_pm

`cm_pm` (common-mode loop phase margin, min 45 deg) needs the loop broken inside the DUT: the cmloop bench
moves the gates of the CMFB-driven loads (instances XMLC1/XMLC2, net PCM) to a probe node with a
Middlebrook/Tian double injection (`blocks/offset_loop/block.yaml` `probe`). CACE includes the DUT netlist
unchanged as one instance, so no CACE testbench can open that loop. The row is held by the plain cmloop deck
only; the template names it in `not_in_cace`, and `tests/test_cace.py` accepts a limited row's absence only
from that list.

## Run (offline)

From the project: `pavo.cace_sheet.run(spec, "offset_loop", "short")`, or
`python -m pavo datasheet --block offset_loop` (also writes `docs/offset_loop_cace.md`). By hand, from
`blocks/offset_loop`:

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
    ../../.venv/bin/cace cace/offset_loop.yaml -s schematic -j 3 -p idd gm integrator range offset --max-runs 3 --no-progress-bar   # ~65 s
    ../../.venv/bin/cace cace/offset_loop.yaml -s layout -p area drc lvs -j 3 --no-progress-bar   # needs build/offset_loop/layout/offset_loop.gds

`-s schematic` is required for simulations: the CLI default (`best`) extracts an RC netlist from the layout first.
Outputs go to `build/offset_loop/cace/{netlist,runs}`; summary: `build/offset_loop/cace/runs/<corner>/RUN_*/summary.md` (the full form: `runs/full/`),
per parameter `parameters/<name>/simulation_summary.{md,csv}` (results in SI units, 4 digits), per condition
set `parameters/<name>/run_NN/`. Before the paired runs, CACE's product of the short form took 65 s here (27 sets x 5 parameters, -j 3). Read the
Status column of summary.md, not only the exit code (`pavo.cace_sheet.run` checks both).

## Checks (tests/test_cace.py)

- both yamls equal a fresh fill; every limit of every spec row sits at a CACE limit of the same kind with the
  spec's value and unit, except `cm_pm` (named in `not_in_cace`); no simulated result carries a limit of its
  own; the condition lists and mc_samples/mc_seed equal the spec's; the conditions that pick the kit's corner
  libraries are the enumerated ones;
- load and bias conditions equal `blocks/offset_loop/block.yaml` (vcm 2.3 V, cload 30 fF);
- CACE's short form, run on the schematic, agrees within 2 % with the plain ngspice decks at the CI corners
  (tt_3v3_typ, ss_3v0_wcs, ff_3v6_bcs): idd, cm_err, gm, lin, f_int, a0, out_range and the input offset
  |mean|+3 sigma (seen: 0.06 % at worst, out_range; the CSV's 4 digits). The table is written to
  `build/offset_loop/cace/runs/plain_ngspice_compare.md`.
