# The requirements' ledger: every requirement of "PAVO requirements" as one item, each
# naming the evidence that shows it built (pavo/ledger.py). `make unmet` lists every
# item whose evidence is missing or failing as `not built`, beside the unmet figures.
#
# Item: id, brief (the brief's words, quoted or closely cited), evidence (a list; the
# item is built only when every piece holds). Evidence kinds:
#   row: <block>.<row> | system.<row>   measured at every line; a gated row passes at every line
#   block: <name>                       blocks/<name>/block.yaml exists, every gated line passes (>= 1)
#   test: <node id or prefix>           every matching test of the last pytest run passed (>= 1 ran)
#   file: <path from the repo root>     exists (a file make builds)
#   pattern: {file: <path>, regex: <python regex, re.M>}   the file exists and the regex matches
#
# Names of what is not built yet are proposals the issue that builds it may change:
#   front_a, front_b   the whole front ends (topology A: chop_mod, rst_diode, clkgen, amp_a,
#                      chop_demod, atten, vga; topology B: amp_b, vga), laid out whole; their
#                      chain benches measure the system rows and the three-step noise bench
#   chop_mod, chop_demod, rst_diode, clkgen, amp_b, vga, atten, amp_c   the blocks the brief names
#   docs/comparison.md names the chosen topology ("chosen: front_a"); the datasheet, LEF and
#   Verilog-A items name front_a and fail on that line if the comparison chooses otherwise.

# --- 1. sensor model and sizing -------------------------------------------------------
- id: sensor_model
  brief: "A sensor model that is a differential pair of 20 fF sense capacitors with a programmable ΔC, a parasitic Cp and a square-wave modulation voltage Vm."
  evidence:
    - pattern: {file: pavo/sensor.py, regex: '^\s+c0: float = 20e-15\b'}
    - pattern: {file: pavo/sensor.py, regex: '^Ca VM SP \{s\.c0 \+ s\.dc'}
    - pattern: {file: pavo/sensor.py, regex: '^Cps SP 0 \{s\.cp'}
    - test: tests/test_benches.py::test_noise_deck_is_sensor_referred_with_a_noisy_bias
    # the square-wave Vm drives the chopped transient; no bench drives it as a square wave yet
    - row: front_a.noise_chopped

- id: sizing_formula
  brief: "A sizing script reproduces the capacitance-matching argument: Vsense = 2ΔC·Vm/(2C0+Cp+Cgs+Cgd), with Cgs+Cgd = (2/3·L + 2·Lov)·W."
  evidence:
    - pattern: {file: pavo/sensor.py, regex: 'return 2 \* s\.dc \* s\.vm / \(2 \* s\.c0 \+ s\.cp \+ cg\)'}
    - pattern: {file: pavo/sensor.py, regex: '\(2\.0 / 3\.0 \* l \+ 2 \* lov\) \* w \* cox'}
    - test: tests/test_sizing.py::test_brief_formula_optimum_and_error_reported

- id: sizing_optimum
  brief: "It finds the input width that maximises SNR against thermal and 1/f noise, and an ngspice width sweep confirms that optimum to within one grid step."
  evidence:
    - test: tests/test_sizing.py::test_model_optimum_within_one_grid_step_of_the_sweep
    - test: tests/test_sizing.py::test_model_tracks_the_sweep
    - test: tests/test_sizing.py::test_optimum_is_interior

- id: first_milestone
  brief: "The first milestone confirms or revises the table from the sizing script."
  evidence:
    - test: tests/test_sizing.py::test_recommended_design
    - test: tests/test_sizing.py::test_drawn_pair_is_the_width_the_penalty_is_reported_for
    - pattern: {file: README.md, regex: '\bThe table is\s+(confirmed|revised)\b'}

# --- 2. topology A ---------------------------------------------------------------------
- id: topology_a
  brief: "Topology A: a continuous-time chopper readout."
  evidence:
    - block: front_a

- id: a_modulator
  brief: "It has a passive modulator,"
  evidence:
    - block: chop_mod

- id: a_reset
  brief: "periodic reset of the sensing nodes through low-leakage diodes every 16 clocks,"
  evidence:
    - block: rst_diode
    - block: clkgen
    - row: clkgen.clocks_min
    - row: clkgen.clocks_max

- id: a_interlock
  brief: "reset and modulation interlocked,"
  evidence:
    - block: clkgen
    - row: clkgen.t_a
    - row: clkgen.t_b

- id: a_dda
  brief: "and a two-stage differential difference amplifier."
  evidence:
    - block: dda

- id: a_first_stage
  brief: "The DDA has a noise-optimised first stage with a gain near 3.3,"
  evidence:
    - block: dda_in
    - row: dda_in.gain
    - row: dda_in.noise

- id: a_loads_2x
  brief: "2x-length loads,"
  evidence:
    - test: tests/test_schematic.py::test_dda_in_loads_twice_the_pair_length

- id: a_cmfb
  brief: "CMFB,"
  evidence:
    - row: dda.cm_err
    - row: dda.cm_pm

- id: a_offset_loop
  brief: "a DC-offset loop with a low-gm gm-C filter on an on-chip cap_cmim,"
  evidence:
    - block: offset_loop
    - block: amp_a
    - row: offset_loop.gm
    - row: offset_loop.f_int

- id: a_demodulator
  brief: "and a passive demodulator."
  evidence:
    - block: chop_demod

# --- 3. topology B ---------------------------------------------------------------------
- id: topology_b
  brief: "Topology B: a correlated-double-sampling switched-capacitor charge amplifier, sized to the same table,"
  evidence:
    - block: amp_b
    - row: amp_b.noise

- id: b_trnoise
  brief: "with kT/C and folded noise added as trnoise sources."
  evidence:
    - row: amp_b.noise_trnoise_check

# --- 4. VGA and attenuator -------------------------------------------------------------
- id: vga
  brief: "A shared programmable-gain post-amplifier (VGA), with capacitive feedback and a 2-bit step,"
  evidence:
    - block: vga
    - row: vga.gain_step
    - pattern: {file: blocks/front_a/block.yaml, regex: '^\s*subcells: \[.*\bvga\b'}
    - pattern: {file: blocks/front_b/block.yaml, regex: '^\s*subcells: \[.*\bvga\b'}

- id: attenuator
  brief: "and a switched attenuator on the AC sensor-offset injection port."
  evidence:
    - block: atten
    - pattern: {file: blocks/front_a/block.yaml, regex: '^\s*subcells: \[.*\batten\b'}

# --- 5. layout, comparison, next release -----------------------------------------------
- id: layout_both
  brief: "Full layout of both topologies with the VGA,"
  evidence:
    - block: front_a
    - block: front_b
    - test: tests/test_signoff.py::test_clean_layout_lvs_match_pins_and_sizes[front_a]
    - test: tests/test_signoff.py::test_clean_layout_lvs_match_pins_and_sizes[front_b]

- id: comparison_report
  brief: "plus an area and figure comparison report. (Goal: \"reports area against measured figures\".)"
  evidence:
    - file: docs/comparison.md
    - pattern: {file: docs/comparison.md, regex: '\bfront_a\b'}
    - pattern: {file: docs/comparison.md, regex: '\bfront_b\b'}
    - pattern: {file: docs/comparison.md, regex: '(?i)\bchosen\b'}

- id: next_buffer
  brief: "The next release adds a subthreshold-biased unity buffer as a third rival"
  evidence:
    - block: amp_c

- id: next_vga_fine
  brief: "and a finer VGA range."
  evidence:
    - row: vga.gain_step_fine

# --- binding rows ----------------------------------------------------------------------
- id: corners
  brief: "Binding rows, at 3.3 V ±10% over cornerMOShv and cornerCAP:"
  evidence:
    - test: tests/test_benches.py::test_spec_corner_lists
    - test: tests/test_benches.py::test_every_committed_deck_agrees_with_its_corner

- id: sys_gain_40db
  brief: "Gain at 40 dB setting: 40 ±1.5 dB."
  evidence:
    - row: system.gain_40db

- id: sys_noise_1mhz
  brief: "Input-referred noise at 1 MHz chopping with the 20 fF sensor: ≤60 nV/√Hz."
  evidence:
    - row: system.noise_1mhz

- id: sys_offset_mc40
  brief: "Residual offset, 40 fixed-seed Monte Carlo runs: |mean|+3σ ≤200 µV."
  evidence:
    - row: system.offset_mc40

- id: sys_bw_unchopped
  brief: "Unchopped -3 dB bandwidth: ≥3 MHz."
  evidence:
    - row: system.bw_unchopped

- id: sys_idd_total
  brief: "Supply current: ≤400 µA."
  evidence:
    - row: system.idd_total

- id: sys_area_total
  brief: "Area of front end, VGA and filter capacitor: ≤0.08 mm²."
  evidence:
    - row: system.area_total

# --- stretch rows ----------------------------------------------------------------------
- id: stretch_sensor_offset
  brief: "Stretch rows: sensor-offset attenuation >26 dB,"
  evidence:
    - row: system.sensor_offset_atten

- id: stretch_psrr_cmrr
  brief: "PSRR and CMRR."
  evidence:
    - row: dda.psrr_1k
    - row: dda.psrr_1m
    - row: dda.cmrr_1k
    - row: dda.cmrr_1m
    - row: system.psrr
    - row: system.cmrr

# --- acceptance --------------------------------------------------------------------------
- id: noise_bench_static
  brief: "The noise bench first takes .noise on the amplifier with its switches held in one state."
  evidence:
    - row: front_a.noise_static

- id: noise_bench_trnoise
  brief: "It then sizes trnoise sources from that result, checks them against .noise on a static case,"
  evidence:
    - row: front_a.noise_trnoise_check

- id: noise_bench_chopped
  brief: "and runs a chopped transient FFT."
  evidence:
    # the random record (bench chop), held against its own levels through the computed
    # responses by the cross-check fa_noise_record; the computed figure is noise_chopped's
    - row: front_a.noise_record

- id: offset_bench_mc
  brief: "The offset bench uses mismatch Monte Carlo on switches and pairs."
  evidence:
    - row: front_a.offset_mc40

- id: reset_kickback
  brief: "The kickback from reset is shown in a transient."
  evidence:
    - row: rst_diode.kickback
    # the whole front end's transient around a reset, and its picture in the datasheet
    - row: front_a.kick_node
    - file: docs/front_a_kick.png

- id: bench_generator
  brief: "The bench generator writes its inputs to tests/cases."
  evidence:
    - test: tests/test_benches.py::test_committed_cases_match_generator

- id: fault_tail_quarter
  brief: "Planted faults: the topology A tail current cut to a quarter must fail the noise or bandwidth row;"
  evidence:
    # the chain's fault, a patch caught by noise or bandwidth rows only (dda_in's is caught by its gain row)
    - pattern: {file: tests/faults/front_a/tail_quarter.patch, regex: '^# caught by: rows( (noise|bandwidth|bw)\w*)+\s*$'}
    - test: tests/test_faults.py::test_fault_is_caught[front_a-tail_quarter]

- id: fault_switch_4x
  brief: "one chopper switch of a pair drawn 4x wide must fail the offset row;"
  evidence:
    - pattern: {file: tests/faults/front_a/switch_4x.patch, regex: '^# caught by: rows( offset\w*)+\s*$'}
    - test: tests/test_faults.py::test_fault_is_caught[front_a-switch_4x]

- id: fault_modulator_short
  brief: "a shorted modulator net must fail LVS;"
  evidence:
    - pattern: {file: tests/faults/chop_mod/short_drive.patch, regex: '^# caught by: lvs\s*$'}
    - test: tests/test_faults.py::test_fault_is_caught[chop_mod-short_drive]

- id: fault_mim_spacing
  brief: "a cut MIM spacing must fail DRC."
  evidence:
    - pattern: {file: tests/faults/offset_loop/mim_spacing.patch, regex: '^# caught by: drc( \S+)* MIM\.b\b'}
    - test: tests/test_faults.py::test_fault_is_caught[offset_loop-mim_spacing]

- id: chosen_datasheet
  brief: "The datasheet, LEF and a Verilog-A model of the chosen topology are built by make. (the datasheet)"
  evidence:
    - pattern: {file: docs/comparison.md, regex: '(?i)^\W*chosen\W+front_a\b'}
    - file: docs/front_a.md

- id: chosen_lef
  brief: "The datasheet, LEF and a Verilog-A model of the chosen topology are built by make. (the LEF)"
  evidence:
    - pattern: {file: docs/comparison.md, regex: '(?i)^\W*chosen\W+front_a\b'}
    - file: docs/front_a.lef

- id: chosen_verilog_a
  brief: "The datasheet, LEF and a Verilog-A model of the chosen topology are built by make. (the Verilog-A model)"
  evidence:
    - pattern: {file: docs/comparison.md, regex: '(?i)^\W*chosen\W+front_a\b'}
    - pattern: {file: docs/front_a.va, regex: '^\s*module front_a\b'}

- id: test_inputs
  brief: "Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/."
  evidence:
    - test: tests/test_benches.py::test_committed_cases_match_generator
    - test: tests/test_outputs.py::test_test_inputs_in_cases_or_fixtures

# --- CI --------------------------------------------------------------------------------
- id: ci_short_benches
  brief: "CI must run this check on every landing: ngspice runs the short form of every test bench and a script holds each measured figure against the specification table at typical and at least two extreme corners,"
  evidence:
    - pattern: {file: .ci/run, regex: '^make test$'}
    - test: tests/test_schematic.py::test_ci_corners_are_typical_and_two_extremes
    - test: tests/test_schematic.py::test_schematic_meets_every_row

- id: ci_mc
  brief: "plus a short fixed-seed Monte Carlo where matching matters;"
  evidence:
    - test: tests/test_schematic.py::test_monte_carlo_is_repeatable
    - test: tests/test_benches.py::test_mc_deck_has_fixed_seed_then_reset

- id: table_stays
  brief: "every row of this brief's table stays."
  evidence:
    - test: tests/test_spec.py::test_spec_loads_every_brief_row

- id: unmet_list
  brief: "A binding row not yet met stands in one list that CI prints, no release is cut while it holds a row, and from the first release on a miss fails CI;"
  evidence:
    - pattern: {file: .ci/run, regex: '^make unmet$'}
    - test: tests/test_gate.py::test_unmet_list_counts_and_release_rule

- id: stretch_gates_nothing
  brief: "a row marked stretch is measured and printed, and gates nothing."
  evidence:
    - test: tests/test_gate.py::test_stretch_rows_gate_nothing

- id: limit_revision
  brief: "A limit may be revised once, at the first milestone and from hand analysis, by a factor of 2 at most (6 dB, 10 degrees of phase margin), and the brief's figure is printed beside it."
  evidence:
    - test: tests/test_spec.py::test_malformed_row_names_file_and_row

- id: central_whole
  brief: "The central block is laid out whole;"
  evidence:
    - pattern: {file: docs/comparison.md, regex: '(?i)^\W*chosen\W+front_a\b'}
    - block: front_a
    - test: tests/test_signoff.py::test_lvs_compares_every_subcell_as_a_circuit[front_a]

- id: drc_clean
  brief: "each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile),"
  evidence:
    - test: tests/test_signoff.py::test_clean_layout_drc_zero

- id: lvs_match
  brief: "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells),"
  evidence:
    - test: tests/test_signoff.py::test_clean_layout_lvs_match_pins_and_sizes
    - test: tests/test_signoff.py::test_lvs_compares_every_subcell_as_a_circuit

- id: post_layout
  brief: "and meets its figures after parasitic extraction;"
  evidence:
    - test: tests/test_postlayout.py::test_extracted_meets_every_row

- id: memories
  brief: "memories also pass a transistor-level write-and-read pattern test on an array of at most 16x16 or a trimmed one. (PAVO has no memory: the evidence is that none is instantiated)"
  evidence:
    - test: tests/test_schematic.py::test_only_kit_devices_and_own_cells

- id: ci_faults
  brief: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut), fails unless the specification, LVS and DRC checks catch them,"
  evidence:
    - test: tests/test_faults.py::test_fault_is_caught

- id: ci_60min
  brief: "and ends within 60 minutes."
  evidence:
    - pattern: {file: README.md, regex: '`make test` on a clean clone held to 2 cores[^:]*: [1-5]?\d min\b'}

- id: nokit
  brief: "A test of an unknown kit calls it nokit. (Out of scope: other foundries' processes.)"
  evidence:
    - test: tests/test_spec.py::test_nokit
    - test: tests/test_cli.py::test_nokit_is_exit_2

# --- tools, packages, scope --------------------------------------------------------------
- id: kit_devices
  brief: "Use the kit's thick-oxide sg13_hv_nmos and sg13_hv_pmos, with cap_cmim and rppd/rhigh for passives. (Out of scope: copies of the kits' own macros or bitcells.)"
  evidence:
    - test: tests/test_schematic.py::test_only_kit_devices_and_own_cells

- id: tools
  brief: "Schematics and benches are in xschem, simulation is in ngspice 45, ... Layout is done in Magic, with DRC and LVS on KLayout using the kit's decks and extraction from Magic. (Out of scope: commercial EDA tools; a circuit simulator as the product.)"
  evidence:
    - test: tests/test_cli.py::test_every_step_names_its_tools
    - test: tests/test_cli.py::test_tool_versions
    - test: tests/test_signoff.py::test_pex_runs_with_schematic_pins

- id: cace
  brief: "CACE datasheets drive the benches, falling back to plain ngspice runs where CACE will not install."
  evidence:
    - test: tests/test_cace.py::test_sheets_follow_spec
    - test: tests/test_cace.py::test_cace_agrees_with_plain_ngspice

- id: analysis_packages
  brief: "Analysis uses numpy, scipy, pandas, matplotlib and pytest."
  evidence:
    - pattern: {file: pyproject.toml, regex: '^dependencies = \[.*"numpy".*"scipy".*"pandas".*"matplotlib"'}
    - pattern: {file: pyproject.toml, regex: '^dev = \[.*"pytest"'}
    # declared but imported nowhere today: the comparison report is its natural user
    - pattern: {file: pavo/report.py, regex: '^\s*(import pandas|from pandas import)'}

- id: packages_named
  brief: "Where a package named here is not served, use the nearest one that is, and say so in the README."
  evidence:
    - pattern: {file: README.md, regex: '^- Every Python package the brief names \(.*\) is served by PyPI'}

- id: reference_docs
  brief: "Copy the reference documents into shared/ by command, with a one-page index; retype or summarise none of them. (shared/ sits beside the checkout)"
  evidence:
    - file: ../shared/refs/INDEX.md

- id: no_committed_outputs
  brief: "Out of scope: ... committed GDS, waveforms or extraction files;"
  evidence:
    - test: tests/test_outputs.py::test_no_tracked_outputs

- id: python
  brief: "Preferred language: Python."
  evidence:
    - pattern: {file: pyproject.toml, regex: '^requires-python = ">=3\.'}
