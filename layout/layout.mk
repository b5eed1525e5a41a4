# Quantizer core layout: one GDS a drawn cell

LAYOUT_BUILD := build/layout
LAYOUT_CELLS := passive_adder comparator
LAYOUT_SOURCES := $(wildcard layout/*.py)

.PHONY: layout

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_BUILD)/%.gds: $(LAYOUT_SOURCES)
	python3 layout/quantizer_core.py $(LAYOUT_BUILD) $*
