# priquench: tests, the demonstration run, layout and sign-off
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/priquench.toml
CORNER ?= tt

.PHONY: check demo signoff bench layout plots crossings clean

check:
	$(PYTHON) -m pytest -q tests

demo:
	signoff sim $(CONFIG) function --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The kit's PCells need KLayout's Python module, which $(PYTHON_EXE) carries on these machines.
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "KLAYOUT_PYTHON is not set"; exit 1; }
	$(KLAYOUT_PYTHON) layout/core.py

plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds doc/plots/core_layout.png

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

clean:
	rm -rf build spec
