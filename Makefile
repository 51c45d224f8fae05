# priquench: tests, the demonstration run, layout and sign-off
CONFIG := signoff/priquench.toml
CORNER ?= tt

# The project's Python packages live in build/venv, made on first use, so that a fresh clone
# with an empty HOME needs nothing but python3. The benches' post scripts and command benches
# call python3 from PATH, so the venv goes first there.
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON := $(VENV)/bin/python
KLAYOUT_PYTHON := $(PYTHON)

.PHONY: venv check demo signoff bench layout plots datasheet rtl logic flow crossings clean

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

check: venv
	$(PYTHON) -m pytest -q tests

demo: layout rtl
	signoff sim $(CONFIG) function --corner $(CORNER)

bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout: venv
	$(KLAYOUT_PYTHON) layout/core.py

# datasheet curves from a sign-off run of priquench.toml, and the layout picture
RUN ?= build/signoff/priquench
PLOTS ?= doc/plots

plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds $(PLOTS)/core_layout.png

datasheet: plots
	$(PYTHON) doc/datasheet_plots.py $(RUN) $(PLOTS)

# the sequencer for d_cosim, its Icarus benches and its OpenROAD flow
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/holdoff_cosim.vvp rtl/holdoff_cosim.sv rtl/holdoff_sequencer.sv

logic: venv
	$(PYTHON) benches/logic.py

flow: venv
	$(PYTHON) flow/flow.py

signoff: layout rtl
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: venv rtl layout
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build spec
