# Layout

PYTHON_EXE ?= /opt/eda/bin/python3
LEAF_CELLS := $(patsubst layout/%.py,%,$(wildcard layout/varsub_*.py))
LEAF_GDS := $(LEAF_CELLS:%=build/gds/%.gds)
TOP_GDS := build/gds/varsub.gds
LAYOUT_GDS := $(LEAF_GDS) $(TOP_GDS)

# Keep the including Makefile's default goal
layout_default_goal := $(.DEFAULT_GOAL)

.PHONY: layout

layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py layout/units.py ip/%.spice
	$(PYTHON_EXE) $<

# The top cell places the leaf cells as drawn
$(TOP_GDS): $(LEAF_GDS)

.DEFAULT_GOAL := $(layout_default_goal)
