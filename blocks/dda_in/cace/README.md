# dda_in CACE datasheet (CACE 2.13, datasheet format 5.2)

Files
- `dda_in.yaml`: short form (MOS tt/ss/ff x VDD 3.0/3.3/3.6 x cap/res typ/wcs/bcs = 27 condition sets)
- `dda_in_full.yaml`: full form (MOS tt/ss/ff/sf/fs x 3 x 3 = 45 condition sets); the two differ only in `default_conditions.corner.enumerate`
- `templates/tb_op.sch`, `tb_ac.sch`, `tb_noise.sch`, `tb_mc_offset.sch`: xschem testbench templates (CACE substitutes `CACE\{name\}` in the .sch, then netlists it with xschem)
- the two datasheets are written by `pavo/cace_sheet.py` from `spec/spec.yaml` (`make cases`); edit the spec, not the yaml

Run (offline), from `blocks/dda_in`:

    export PDK=ihp-sg13g2
    ../../.venv/bin/cace cace/dda_in.yaml -s schematic -j 3 --max-runs 10 --no-progress-bar      # simulations, ~35 s
    ../../.venv/bin/cace cace/dda_in_full.yaml -s schematic -j 3 --max-runs 10 --no-progress-bar # ~60 s
    ../../.venv/bin/cace cace/dda_in.yaml -s layout -p area drc lvs -j 3 --no-progress-bar        # physical, needs build/dda_in/layout/dda_in.gds

`-s schematic` is required for simulations: the CLI default (`best`) extracts an RC netlist from the layout first.
Outputs go to `build/dda_in/cace/{netlist,runs}` (paths.netlist / paths.runs); summary: `build/dda_in/cace/runs/RUN_*/summary.md`,
per parameter `parameters/<name>/simulation_summary.{md,csv}`, MC samples in `parameters/offset/run_NN/offset_samples.txt`.
CACE exits 0 even when a parameter fails or errors: read the Status column of summary.md.

Where the numbers live (for a generator)
- limits: `parameters.<param>.spec.<result>.{minimum,typical,maximum}.value` with the unit in `parameters.<param>.spec.<result>.unit`
  (CACE scales the value by the unit prefix; results are SI). `value: any` = reported, not checked.
  - `idd.spec.idd.maximum.value` [uA]
  - `gain.spec.gain_1m.{minimum,typical,maximum}.value` [dB]; `gain.spec.bw.minimum.value` [MHz]
  - `noise.spec.vn_in.maximum.value` [nV/√Hz]
  - `offset.spec.offset_3s.maximum.value` [mV]
  - `drc.spec.drc_errors.maximum.value`, `lvs.spec.lvs_errors.maximum.value` (0)
- conditions: `default_conditions.<name>` with `enumerate: [...]` or `typical:` and `unit:`:
  `vdd` [V], `corner` (mos_<corner>), `rc_corner` (cap_<x> and res_<x>), `temperature` [°C], `vcm` [V], `cload` [fF], `c0`, `dc`, `cp` [fF]
- per-parameter conditions: `gain.conditions.fgain` [Hz], `noise.conditions.fnoise` [Hz],
  `offset.conditions.mc_samples`, `offset.conditions.mc_seed`
- each template's `variables:` list maps the columns of its `wrdata` file (first column = scale, `null`).
