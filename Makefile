# adder modulator: builds, main job and tests
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build modulator modulator-debug crossings pytest signoff test clean

setup:
	bash scripts/setup.sh

include rtl/controller.mk
include layout/layout.mk

build: controller controller-netlist layout

# main job: the whole modulator at typical, with a plot of the integrator outputs and codes
modulator: setup build
	signoff sim signoff/adder_modulator.toml modulator --corner tt --out build/signoff/modulator_tt
	$(PYTHON) benches/plot_modulator.py build/signoff/modulator_tt/spec/modulator/tt/samples.npz doc/plots/modulator_tt.png

# shorter run of the whole modulator at one corner, for debugging (at least 64 cycles)
CORNER ?= ss_cold
CYCLES ?= 64
modulator-debug: setup build
	MODULATOR_CYCLES=$(CYCLES) signoff sim signoff/adder_modulator.toml modulator --corner $(CORNER) \
	  --out build/signoff/modulator_$(CORNER)_$(CYCLES)

# each block's shortest bench at the crossings of the specification's ranges
crossings: setup build
	bash benches/crossings/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: setup build pytest signoff

clean:
	rm -rf build
