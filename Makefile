# adder modulator: builds, main job and tests
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build modulator modulator-debug crossings model-runs pytest signoff test clean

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

# the model's runs outside sign-off, from the model bench's parameters at each corner
MODEL_CORNERS := tt ss_cold ff_hot
model-runs: setup build
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/adder_modulator.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) benches/model_runs.py $(foreach corner,$(MODEL_CORNERS),$(corner)=build/model/$(corner)/spec/model/$(corner)/parameters.json) \
	  --table doc/model_runs.md --data build/model/curves.npz
	$(PYTHON) benches/plot_datasheet.py build/model/curves.npz $(MODEL_CORNERS)

pytest:
	$(PYTHON) -m pytest -q tests

# The models configuration holds the three 256-cycle runs, the longest path, so the drawn cells'
# configurations run beside it on the cores that it leaves free. Each log is printed whole at the end.
CORES := $(shell nproc)
MODELS_CORES := $(shell n=$$(( $(CORES) - 2 )); [ $$n -lt 1 ] && n=1; echo $$n)

signoff: build
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ $$name = adder_modulator ]; then cores=$(MODELS_CORES); else cores=1; fi; \
	  signoff run -j $$cores $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: setup build pytest signoff

clean:
	rm -rf build
