# Drawn analog cells: one GDS a cell

LAYOUT_BUILD := build/layout
LAYOUT_CELLS := passive_adder comparator ota
LAYOUT_SOURCES := $(wildcard layout/*.py)

.PHONY: layout antenna

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_BUILD)/%.gds: $(LAYOUT_SOURCES)
	python3 layout/draw_cells.py $(LAYOUT_BUILD) $*

# Magic's antenna rules, which signoff's DRC leaves out
ANTENNA_CELLS ?= $(LAYOUT_CELLS)

antenna: $(ANTENNA_CELLS:%=$(LAYOUT_BUILD)/%.gds)
	python3 layout/antenna_check.py --gds $(LAYOUT_BUILD) --out build/antenna $(ANTENNA_CELLS)
