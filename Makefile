PYTHON ?= python3
CONFIG = signoff/cestra.toml

.PHONY: test pytest signoff stage bank-switch input-cm fit budget crossings trim-grid clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

stage:
	signoff sim $(CONFIG) leakage --corner tt --at fast=1

fit:
	$(PYTHON) -m cestra.lattice_fit --netlist spice/cestra_lattice.spice --plot doc/lattice_fit.png

bank-switch:
	$(PYTHON) tools/bank_switch.py

input-cm:
	$(PYTHON) tools/input_cm.py

budget:
	$(PYTHON) -m cestra.budget

crossings:
	$(PYTHON) tools/crossings.py

trim-grid:
	$(PYTHON) tools/trim_grid.py

clean:
	rm -rf build

layout: build/layout/cestra_ota.gds

build/layout/cestra_ota.gds: layout/cestra_ota.py spice/cestra_ota.spice
	$(PYTHON) layout/cestra_ota.py --output $@
