PYTHON ?= python3
CONFIG = signoff/cestra.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff stage bank-switch input-cm fit budget crossings trim-grid model-sweeps model-calibration layout layout-picture datasheet clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the pending list is printed whatever they end in. The
# stage's configuration takes every core, and the others run beside it on one core, one after
# another, since their runs are few and short and end while the stage's first runs go on.
CORES := $(shell nproc)
OTHERS = $(filter-out $(CONFIG),$(CONFIGS))

signoff: layout
	@mkdir -p build; rm -f build/signoff-others.status; \
	( others=0; for config in $(OTHERS); do \
	    signoff run -j 1 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || others=1; \
	  done; echo $$others > build/signoff-others.status ) & \
	status=0; signoff run -j $(CORES) $(CONFIG) || status=1; wait; \
	for config in $(OTHERS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	test "$$(cat build/signoff-others.status 2>/dev/null)" = 0 || status=1; \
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

# the datasheet from a whole sign-off run: make datasheet RUN=build/signoff NAME="the CI run of abc1234"
RUN ?= build/signoff
datasheet:
	$(PYTHON) tools/datasheet.py --run $(RUN) --name "$(NAME)"

# the model bench on its own flash (stage = 0) at a corner and mode, its parameter file kept in build/model
# since each signoff sim empties its folder; a run that fails leaves no file, and the record
# names it
MODEL_CORNERS = tt ss_cold ss_hot ff_cold
MODEL_FILES = $(foreach corner,$(MODEL_CORNERS),$(foreach fast,1 0,build/model/$(corner)_fast_$(fast).json))

build/model/%.json:
	$(MAKE) layout
	mkdir -p build/model
	-signoff sim $(CONFIG) model --corner $(firstword $(subst _fast_, ,$*)) --at fast=$(lastword $(subst _fast_, ,$*)) \
	  --at stage=0 --out build/model/$*
	cp build/model/$*/spec/model/$(firstword $(subst _fast_, ,$*))_fast_$(lastword $(subst _fast_, ,$*)).0_stage_0.0/model_parameters.json $@ \
	  || echo "no parameter file for $*"

model-sweeps: build/model/tt_fast_1.json build/model/tt_fast_0.json
	$(PYTHON) tools/model_sweeps.py $^ --record doc/model_sweeps.rst --plots doc

model-calibration: $(MODEL_FILES)
	$(PYTHON) tools/model_calibration.py $(MODEL_FILES) --record doc/model_calibration.rst

clean:
	rm -rf build

layout: build/layout/cestra_ota.gds build/layout/cestra_ota.reduced.spice

build/layout/cestra_ota.gds: layout/cestra_ota.py spice/cestra_ota.spice
	$(PYTHON) layout/cestra_ota.py --output $@

# the benches simulate Magic's extraction with the parallel fingers merged
build/layout/cestra_ota.reduced.spice: build/layout/cestra_ota.gds layout/reduce.py
	signoff extract layout/extract.toml cestra_ota
	$(PYTHON) layout/reduce.py build/extracted/cestra_ota.spice --output $@

layout-picture: build/layout/cestra_ota.gds
	$(PYTHON) layout/picture.py --gds $< --output doc/ota_layout.png
