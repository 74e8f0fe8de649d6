# mapump: make sim (the reg bench at typical, 20 uA and 0 uA), make test (pytest, then signoff on every
# configuration in signoff/), make blocks (the block benches at tt, slow and fast), make crossings
# (block benches, reg and off at the crossings of the ranges: doc/crossings.md), make grid (the
# step limit of the whole-circuit decks against a 0.1 ns reference: doc/grid.md), make layout (the
# drawn pump core, build/layout/pump_core.gds), make layout-png (its picture in doc/), make model
# (the real-number model in Verilator, build/model/Vmapump_model) and make datasheet
# (doc/datasheet.md and its curves doc/datasheet_*.png, from the last make signoff's runs).
VENV ?= $(HOME)/.cache/mapump/venv
export VENV
PYTHON := $(VENV)/bin/python3
# signoff runs the benches' post-scripts with the python3 on PATH: the project's venv
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup sim test pytest signoff blocks crossings grid sizing cases layout layout-png model datasheet clean

all: test

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt .ci/install
	.ci/install
	touch $@

# the main bench at typical: EN rises at 1 us, 31 us into 100 pF + 20 uA (and 0 uA)
sim: setup
	signoff sim signoff/mapump.toml reg --corner tt --at iload=20u --samples 0
	signoff sim signoff/mapump.toml reg --corner tt --at iload=0 --samples 0

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for c in $(SIGNED); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

# design benches of the blocks, not signed off
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
blocks:
	@set -e; for d in $(BLOCK_DECKS); do for c in tt slow fast; do \
	  echo "== $$d $$c"; $(PYTHON) benches/blocks/run.py $$d --corner $$c; done; done

# crossings of the ranges (design review R11): each block's shortest block bench, the reg bench at
# 0, 20 and 40 uA and the off bench at each; writes the generated table doc/crossings.md, misses
# included, and exits non-zero when a run gave no figure or a row missed. Not signed off.
crossings: setup
	$(PYTHON) sweeps/crossings.py

# the proof's grid (design review R26): the whole-circuit decks' step limit judged against a
# reference (every computed point, 0.1 ns step cap) at the corners, the worst mismatch seed, the
# 40 uA crossings and the off crossing; writes the generated table doc/grid.md and exits non-zero
# when a run failed or no candidate passes. Not signed off; about an hour on 8 cores.
grid: layout
	$(PYTHON) sweeps/grid.py

sizing: setup
	$(PYTHON) sizing/gmid.py && $(PYTHON) sizing/transfer.py && $(PYTHON) sizing/delay.py && $(PYTHON) sizing/size.py

cases:
	$(PYTHON) tests/cases/make_cases.py

# the drawn core (build/layout/pump_core.gds, not committed) and its picture (doc/pump_core_layout.png)
layout: setup
	$(PYTHON) layout/pump_core.py build/layout/pump_core.gds

layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/pump_core.gds doc/pump_core_layout.png

# the datasheet from what the last runs left: build/signoff/mapump/ (make signoff: values.csv,
# report.json, the model bench's runs in spec/model/CORNER/) and build/signoff/pump_core/ (the core's
# area); runs nothing itself, and stops naming the command of any input that is missing
datasheet: setup
	$(PYTHON) doc/datasheet.py

# the real-number model (model/*.sv) as a Verilator binary: build/model/Vmapump_model. verilator
# --binary compiles with its own flags (-Os, -std=gnu++17, -fcoroutines: the c++ lines of
# build/model/build.log); CXXFLAGS, CPPFLAGS and LDFLAGS are emptied so that nothing reaches the
# compiler from the environment, and the build fails if -march appears in its log (gcc 12
# miscompiles under -march=native)
MODEL_SV := model/divider.sv model/comparator.sv model/ladder.sv model/mapump_model.sv
model: build/model/Vmapump_model

build/model/Vmapump_model: $(MODEL_SV)
	@mkdir -p build/model
	CXXFLAGS= CPPFLAGS= LDFLAGS= verilator --binary -Wall -j 2 --top-module mapump_model \
	  --Mdir build/model/obj -o Vmapump_model $(MODEL_SV) > build/model/build.log 2>&1 \
	  || { cat build/model/build.log; exit 1; }
	@! grep -n -e '-march' build/model/build.log || { echo "model: -march in the build" >&2; exit 1; }
	cp build/model/obj/Vmapump_model $@

clean:
	rm -rf build
