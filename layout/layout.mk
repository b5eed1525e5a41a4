# Drawn analog cells: one GDS a cell

LAYOUT_BUILD := build/layout
LAYOUT_CELLS := passive_adder comparator ota
LAYOUT_SOURCES := $(wildcard layout/*.py)

PEX_BUILD := build/pex

.PHONY: layout pex antenna

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_BUILD)/%.gds: $(LAYOUT_SOURCES)
	python3 layout/draw_cells.py $(LAYOUT_BUILD) $*

# The netlists that sign-off simulates: Magic's extraction through signoff, one device a
# finger, then parallel fingers merged (each cell's [[cell]] names it as its extracted)
pex: $(LAYOUT_CELLS:%=$(PEX_BUILD)/%.spice)

$(PEX_BUILD)/%.spice: $(LAYOUT_BUILD)/%.gds cells/%.spice layout/reduce_netlist.py
	signoff extract layout/extraction.toml $*
	python3 layout/reduce_netlist.py build/extracted/$*.spice $@

# Magic's antenna rules, which signoff's DRC leaves out
ANTENNA_CELLS ?= $(LAYOUT_CELLS)

antenna: $(ANTENNA_CELLS:%=$(LAYOUT_BUILD)/%.gds)
	python3 layout/antenna_check.py --gds $(LAYOUT_BUILD) --out build/antenna $(ANTENNA_CELLS)
