# Layout

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(wildcard layout/varsub_*.py))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

# Keep the including Makefile's default goal
layout_default_goal := $(.DEFAULT_GOAL)

.PHONY: layout

layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py layout/units.py ip/%.spice
	$(PYTHON_EXE) $<

.DEFAULT_GOAL := $(layout_default_goal)
