# PAVO: MEMS capacitive readout front ends on IHP SG13G2. `make help` lists the targets.
BLOCK ?= all
FORM  ?= short
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
VENV := .venv
PY := $(VENV)/bin/python
PAVO := $(PY) -m pavo --block $(BLOCK) --form $(FORM)

BLOCKS := $(sort $(notdir $(patsubst %/block.yaml,%,$(wildcard blocks/*/block.yaml))))

.PHONY: help study test test-times full sizing sim layout drc lvs pex postsim check unmet faults datasheet bench cases clean

help: ## list the targets and the blocks
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 12
	@echo
	@echo "blocks (BLOCK=..., default all): $(BLOCKS)"

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[dev,cace]'
	touch $@

study: $(VENV)/.installed ## the main job: size, simulate, lay out, sign off, extract, datasheet (every block, or BLOCK=...)
	$(PAVO) study

test: $(VENV)/.installed ## what CI runs: short benches, sign-off, planted faults, spec gate
	$(PY) -m pytest -q -ra tests

test-times: $(VENV)/.installed ## make test held to 2 cores (taskset -c 0,1), then each test's and each tier's time
	-taskset -c 0,1 env PAVO_JOBS=2 $(PY) -m pytest -q -ra tests
	$(PY) -m pavo.testtimes

full: $(VENV)/.installed ## the full form: every corner (45), 40 Monte Carlo runs
	$(MAKE) study FORM=full

sizing: $(VENV)/.installed ## a block's own sizing study, blocks/BLOCK/sizing.py, where the block has one
	$(PAVO) sizing

cases: $(VENV)/.installed ## the only step that writes tests/cases/ and the CACE sheets (commit them)
	$(PAVO) cases

sim: $(VENV)/.installed ## simulate the schematic at the corners of FORM
	$(PAVO) sim

layout: $(VENV)/.installed ## draw the layout (Magic) -> build/BLOCK/layout/
	$(PAVO) layout

drc: $(VENV)/.installed ## kit KLayout DRC, full deck
	$(PAVO) drc

lvs: $(VENV)/.installed ## kit KLayout LVS (deep) against the xschem netlist
	$(PAVO) lvs

pex: $(VENV)/.installed ## Magic extraction, then the benches on the extracted netlist
	$(PAVO) pex
	$(PAVO) postsim

check: $(VENV)/.installed ## hold the figures against spec/spec.yaml (exit 1 on a block miss)
	$(PAVO) check

unmet: $(VENV)/.installed ## the one list: unmet figures and brief items not built (last line counts both)
	@$(PAVO) unmet

faults: $(VENV)/.installed ## planted faults (tests/faults/*/*.patch and the two LVS damages), each on a copy: each must be caught
	$(PY) tests/faults/harness.py --block $(BLOCK)

datasheet: $(VENV)/.installed ## BLOCK.md with plots, layout picture, LEF and CACE summary: docs/ (FORM=full) or build/docs/ (short)
	$(PAVO) datasheet

bench: $(VENV)/.installed ## print the speed of each bench (nothing asserts a time)
	$(PAVO) bench

clean: ## remove build/
	rm -rf build
