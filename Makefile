# priquench: tests, the demonstration run, layout and sign-off
PYTHON ?= python3
# a Python with the klayout and psutil modules (.ci/run puts them in build/venv)
KLAYOUT_PYTHON ?= $(PYTHON)
CONFIG := signoff/priquench.toml
CORNER ?= tt

.PHONY: check demo signoff bench layout plots crossings clean

check:
	$(PYTHON) -m pytest -q tests

demo:
	signoff sim $(CONFIG) function --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

layout:
	$(KLAYOUT_PYTHON) layout/core.py

plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds doc/plots/core_layout.png

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# each block's shortest bench at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build spec
