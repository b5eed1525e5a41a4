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

build: controller controller-netlist layout pex

# main job: the whole modulator at typical, with a plot of the integrator outputs and codes
modulator: setup build
	signoff sim signoff/adder_modulator.toml modulator --corner tt --out build/signoff/modulator_tt
	$(PYTHON) benches/plot_modulator.py build/signoff/modulator_tt/spec/modulator/tt/samples.npz doc/plots/modulator_tt.png

# shorter run of the whole modulator at one corner, for debugging (SINAD needs 64 cycles)
CORNER ?= ss_cold
CYCLES ?= 64
RELTOL ?= 3e-4
modulator-debug: setup build
	MODULATOR_CYCLES=$(CYCLES) MODULATOR_RELTOL=$(RELTOL) MODULATOR_SAVE="$(SAVE)" signoff sim signoff/adder_modulator.toml modulator --corner $(CORNER) \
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

# The whole-modulator configuration holds the three 256-cycle runs, the longest path, so it may
# use every core; the drawn cells' configurations run beside it on one core each. On two cores
# nproc - 2 left it one core, and its runs then queued end to end. Each log is printed whole at
# the end, then the time of every bench run, the comparator clocks, the SNDR rows and the model's
# figures by noise draw.
CORES := $(shell nproc)

signoff: build
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ $$name = adder_modulator ]; then cores=$(CORES); else cores=1; fi; \
	  signoff run -j $$cores $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	echo "== CPU time of each bench run, longest first"; \
	$(PYTHON) scripts/bench_cpu.py $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	echo "== Comparator clocks a conversion"; \
	grep -H "^comparator_clocks" build/signoff/adder_modulator/spec/modulator/*/command.log build/signoff/adder_modulator/spec/conversion/*/command.log || echo "no comparator_clocks lines"; \
	echo "== SNDR rows (row, corner, figure)"; \
	grep "^sndr" build/signoff/adder_modulator/spec/values.csv || echo "values.csv: no sndr rows"; \
	echo "== Model bench: SNDR of each noise draw, input-branch distortion, noise budget"; \
	grep -H "^sndr_\|^input_\|^noise_" build/signoff/adder_modulator/spec/model/*/command.log || echo "model: no figures"; \
	exit $$status

test: setup build antenna pytest signoff

clean:
	rm -rf build
