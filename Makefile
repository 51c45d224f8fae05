# priquench: tests, the demonstration run and sign-off
PYTHON ?= python3
CONFIG := signoff/priquench.toml
CORNER ?= tt

.PHONY: check demo signoff bench crossings clean

check:
	$(PYTHON) -m pytest -q tests

demo:
	signoff sim $(CONFIG) function --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
