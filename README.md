# PAVO

PAVO is a Python study for a designer who reads out fF-scale MEMS capacitors
and must choose the front end that meets a fixed noise and offset budget in the
least silicon on IHP SG13G2 at 3.3 V. It sizes rival readout topologies to one
specification (`spec/spec.yaml`), simulates them over corners and mismatch,
lays each out with the kit's Magic device generators, signs each off with the
kit's KLayout DRC and LVS decks, re-simulates the Magic-extracted netlist, and
reports area against measured figures.

Today one block is carried through every step: `dda_in`, the noise-optimised
first stage of topology A's differential difference amplifier (seed paper
`../shared/refs/000_*`). The brief's system rows stand in the unmet list until
the system benches exist.

## The two commands

Both do all set-up on a fresh machine (a `.venv` with the Python packages
PAVO imports; the EDA tools and the kit are the machine's own):

    make study      # the main job
    make test       # what CI runs (.ci/run calls it, then prints the unmet list)

`make help` lists the per-block targets: `make sim|layout|drc|lvs|pex|datasheet|faults BLOCK=dda_in`,
`make full` (every cornerMOShv section x cap/res typ/bcs/wcs x 3.0/3.3/3.6 V, 40 Monte Carlo runs),
`make unmet` (the one list of unmet figures; last line `unmet: N`), `make cases`
(rewrites the bench decks in `tests/cases/`).

## What is written where

| what | where | committed |
|---|---|---|
| specification (every limit, the brief's figure beside it, the reason) | `spec/spec.yaml` | yes |
| schematic and symbol (xschem) | `blocks/<block>/schematic/` | yes |
| Magic layout script | `blocks/<block>/layout/` | yes (script and LEF) |
| CACE datasheet and its xschem testbenches | `blocks/<block>/cace/` | yes |
| bench decks (ngspice), one per bench and corner | `tests/cases/<block>/<bench>/<corner>.cir` | yes |
| runs: one folder per bench, corner and view | `build/<block>/<bench>/<corner>/<view>/` | no |
| netlists, GDS, DRC/LVS reports, extraction | `build/<block>/{netlist,layout,drc,lvs,pex}/` | no |
| figures per corner | `build/<block>/results_{sch,pex}.json`, `build/<block>/signoff.json` | no |
| datasheet, plots, layout picture, LEF, CACE summary | `docs/<block>.md`, `docs/*.png`, `docs/<block>.lef`, `docs/<block>_cace.md` | yes |

## dda_in today

A fully differential stage: `sg13_hv_nmos` pair 40u/0.5u (4 fingers, ABBA with
end dummies), `sg13_hv_pmos` diode loads 4u/1u (2x the input length: gain
3.3 and the output level without CMFB), an nmos tail mirror 8u/2u fed from
a 2:1 reference diode and 8 series `rppd` 0.5u x 48u (198 kOhm), and a 20x20 um
`cap_cmim` on the bias node. 19.3 uA at 3.3 V; 24.85 x 50.61 um = 1258 um2.
`docs/dda_in.md` holds the figures per corner, schematic and extracted.

`make sizing` (`pavo/sizing.py`) reproduces the capacitance-matching argument:
the SNR optimum against the 20 fF sensor is W = 10 um (analytic and ngspice
sweep agree on a 2 um grid), and W = 40 um costs 1.4 dB of SNR. The width is
kept at 40 um for matching: at 10 um the offset row fails (16.0 mV at tt, 40
runs, against 15 mV), at 40 um it holds with margin at every corner.

## How a figure is held

`python -m pavo check` prints, per row and corner, the limit, the brief's
figure, the measured value (schematic `sch` and extracted `pex`), the margin and
pass/fail, then the unmet list. A miss of a block row fails `make test`. No
release (a `v*` tag) is cut while the list holds a row; once one exists, any
unmet row fails CI.

`make test` took 2 min 11 s on a clean clone held to 2 cores (`taskset -c 0,1`), set-up included
(the DRC deck runs single-threaded: its threaded mode crashed here).

Benches (`pavo/benches.py`): `op` (supply current), `ac` (gain at 1 MHz from
the sense nodes, -3 dB bandwidth into 200 fF per output), `noise` (`.noise`
through the sensor model at 1 MHz, referred to the sense nodes; the total is
cross-checked against the sum of per-device densities), `mc` (input offset,
`*_mismatch` libraries, `setseed 11` then `reset` before each sample). The
short form (CI) runs tt/3.3 V/typ, ss/3.0 V/wcs and ff/3.6 V/bcs with 10
Monte Carlo runs; the rppd corner follows the cap corner. One ngspice thread per
run, runs spread over `nproc` processes (`PAVO_JOBS` overrides).

## Tools, and where the brief's packages were replaced

- ngspice 45, xschem, Magic 8.3, KLayout 0.30 (kit decks under `$PYTHON_EXE`), the IHP SG13G2 kit in `$PDK_ROOT`.
- CACE 2.13 (from PyPI) runs the block's datasheet (`make datasheet`, and one test in `make test`):
  `pavo/cace_sheet.py` writes `blocks/<block>/cace/<block>.yaml` from `spec/spec.yaml`, so CACE checks
  the same limits with the xschem testbenches in `blocks/<block>/cace/templates/`. CACE enumerates
  conditions as a product (27 sets in its short form). The spec gate itself runs plain
  ngspice decks, because CACE cannot: run the extracted netlist of our own flow (GDS marker fix before
  LVS, see below), cross-check the noise total against per-device densities, or hold figures per
  corner against `spec/spec.yaml` with the brief's figure beside them.
- Every Python package the brief names (numpy, scipy, pandas, matplotlib, pytest, cace) is served by PyPI; none was replaced.

## Kit fault handled in the flow

Magic's GDS output has no EXTBlock over `rppd`, so KLayout neither extracts the
resistors nor runs the Rppd/EXTB rules. `pavo/signoff.py` adds the marker layers
to the written GDS before DRC and LVS, and a test proves the decks see every
resistor of the schematic. The kit's files are left as they are.

## Planted faults (each one fails CI unless it is caught)

- the tail device at a quarter of its width (a quarter of the tail current): the bandwidth row fails
  (8.0 MHz against >= 10 MHz at tt);
- OUTP strapped to OUTN in the layout: KLayout LVS reports a mismatch;
- a metal spacing cut in the layout: the DRC deck reports M1.b;
- an EXTBlock enclosure cut under the resistors: the DRC deck reports Rppd.d, the proof that it sees them.

Inputs the project writes for its tests live in `tests/cases/` (bench decks, bad spec rows,
runner faults); `tests/fixtures/` is for files taken from elsewhere and holds none yet.
