# ROWEL channel: builds, benches and tests

SIGNOFF ?= signoff
CONFIG := signoff/rowel.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all rtl layout layout-png frame test pytest signoff logic results clean

all: rtl

rtl: build/rowel_timing_cosim

build/rowel_timing_cosim: rtl/rowel_timing_cosim.sv rtl/rowel_timing.sv
	mkdir -p build
	iverilog -g2012 -s rowel_timing_cosim -o $@ rtl/rowel_timing_cosim.sv rtl/rowel_timing.sv

# drawn pixel, from the kit's PCells, and its plot
layout: build/gds/rowel_pixel.gds

build/gds/rowel_pixel.gds: layout/rowel_pixel.py
	$(PYTHON_EXE) layout/rowel_pixel.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# main job: the whole channel over a frame at typical
frame: rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

logic:
	bash scripts/logic_bench.sh

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/pixel.toml

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# README results table from the last signoff run
results:
	$(PYTHON) scripts/results_table.py build/signoff/rowel/spec/values.csv

clean:
	rm -rf build spec
