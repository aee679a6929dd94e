# ROWEL channel: builds, benches and tests

SIGNOFF ?= signoff
CONFIG := signoff/rowel.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The layout needs KLayout's Python module, which the machine's EDA Python has.
PYTHON_EXE ?= /opt/eda/bin/python3

# The benches' post scripts run as python3 from signoff, so the environment's
# interpreter goes first on the path for every target that calls signoff.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl venv layout layout-png frame test pytest signoff logic flow results plots soa crossings clean

all: rtl

# Python environment for the measurements and their tests
venv: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rowel_timing_cosim

build/rowel_timing_cosim: rtl/rowel_timing_cosim.sv rtl/rowel_timing.sv
	mkdir -p build
	iverilog -g2012 -s rowel_timing_cosim -o $@ rtl/rowel_timing_cosim.sv rtl/rowel_timing.sv

# drawn pixel, from the kit's PCells, and its plot
layout: build/gds/rowel_pixel.gds build/gds/rowel_pixel_array.gds

build/gds/rowel_pixel.gds: layout/rowel_pixel.py
	$(PYTHON_EXE) layout/rowel_pixel.py

build/gds/rowel_pixel_array.gds: layout/rowel_pixel_array.py build/gds/rowel_pixel.gds
	$(PYTHON_EXE) layout/rowel_pixel_array.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

# main job: the whole channel over a frame at typical, through the extracted pixel
frame: rtl venv layout
	$(SIGNOFF) sim $(CONFIG) frame --corner tt

logic:
	bash scripts/logic_bench.sh

# timing generator through the kit's OpenROAD flow, in build/flow
flow:
	bash scripts/flow.sh

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: rtl venv layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/pixel.toml

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# shortest benches at the crossings of the ranges, and the pedestal with 30 mismatch
# samples, outside CI (about 5 CPU hours, or 40 minutes on 8 cores)
# CROSSINGS_ARGS can narrow it, for example --benches noise,pedestal --mismatch-at ff_hot
crossings: rtl venv layout
	$(PYTHON) scripts/crossings.py $(CROSSINGS_ARGS)

# SOA run of the frame bench at ff_hot, outside CI; the log runs to about 1 GB.
# It runs the schematics, so that every device keeps the name it has in its cell.
soa: rtl venv
	mkdir -p build/soa
	sed '1a .param swsoa=1' benches/frame.sp > build/soa/frame_soa.sp
	$(SIGNOFF) sim crossings/soa.toml frame_soa --corner ff_hot --schematic -j 1 --out build/soa/run > build/soa/signoff.txt
	cat build/soa/signoff.txt
	$(PYTHON) scripts/soa_record.py build/soa/run/spec/frame_soa/ff_hot/run.log build/soa/signoff.txt doc/soa.rst

# README and datasheet results tables from the last signoff run; RUN names it
results: venv
	$(PYTHON) scripts/results_table.py $(if $(RUN),--run "$(RUN)") build/signoff/rowel/spec/values.csv

# datasheet plots in doc/ from a finished signoff run
PLOT_RUN ?= build/signoff/rowel

plots: venv
	$(PYTHON) scripts/datasheet_plots.py $(PLOT_RUN)

clean:
	rm -rf build spec
