SIGNOFF ?= signoff
CONFIG = signoff/wescgm.toml
PYTHON ?= python3

.PHONY: sim test unit signoff plots clean

# the whole VCO at typical: frequency and LO amplitude
sim:
	$(SIGNOFF) sim $(CONFIG) lo --corner tt

# every test that CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# plots for the documents, from runs at typical
# sim exits non-zero when a row misses, and the plot still wants that run
plots:
	-$(SIGNOFF) sim $(CONFIG) cv --corner tt
	-$(SIGNOFF) sim $(CONFIG) cgm_dc --corner tt
	-$(SIGNOFF) sim $(CONFIG) sweep --corner tt
	$(PYTHON) scripts/plots.py build/signoff doc

clean:
	rm -rf build spec
