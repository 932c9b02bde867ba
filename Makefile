# VCO build and checks

PYTHON ?= python3
CIRCUITS := $(wildcard circuits/*.sp)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff saves crossings datasheet-runs sense-run clean

all: logic saves model

include mk/logic.mk
include mk/model.mk
include mk/layout.mk
include mk/flow.mk

# save lists of the whole-circuit benches
saves: build/saves/vco.inc build/saves/vco_analog.inc

build/saves/%.inc: $(CIRCUITS) measure/saves.py measure/netlist.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m measure.saves --top $* --out $@ $(CIRCUITS)

# main job: the whole circuit at typical
sim: all
	$(PYTHON) -m scripts.sim

# crossings outside CI, recorded in doc/crossings.rst
crossings: all
	$(PYTHON) -m scripts.crossings

# PLL figures of the datasheet outside CI, at typical
datasheet-runs: all
	$(PYTHON) -m scripts.datasheet_runs

# band bench at slow_cold with the drawn sense-path resistance added to the schematic
sense-run: all
	$(PYTHON) -m scripts.patched_run tests/cases/sense_wires.patch band --corner slow_cold

# build, unit tests, the drawn blocks' tie distance, then sign-off on every configuration
test: all pytest latchup signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff: running $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
