PYTHON ?= python3
CONFIG = signoff/cestra.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff stage bank-switch input-cm fit budget crossings trim-grid layout layout-picture clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and the pending list is printed whatever they end in
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

stage: layout
	signoff sim $(CONFIG) leakage --corner tt --at fast=1

fit:
	$(PYTHON) -m cestra.lattice_fit --netlist spice/cestra_lattice.spice --plot doc/lattice_fit.png

bank-switch:
	$(PYTHON) tools/bank_switch.py

input-cm: layout
	$(PYTHON) tools/input_cm.py

budget:
	$(PYTHON) -m cestra.budget

crossings: layout
	$(PYTHON) tools/crossings.py

trim-grid: layout
	$(PYTHON) tools/trim_grid.py

clean:
	rm -rf build

layout: build/layout/cestra_ota.gds

build/layout/cestra_ota.gds: layout/cestra_ota.py spice/cestra_ota.spice
	$(PYTHON) layout/cestra_ota.py --output $@

layout-picture: build/layout/cestra_ota.gds
	$(PYTHON) layout/picture.py --gds $< --output doc/ota_layout.png
