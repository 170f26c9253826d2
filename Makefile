# partrack-lna

BASE_PYTHON ?= python3
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/partrack_lna.toml
LEAVES := lna_core lna_load
CORNERS := tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh
SUBCELLS := lna_gm lna_bias lna_startup lna_trim
BENCHES := sparam noise tone2 amplify powerup model mode_settle wake load
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The benches' post commands and the model bench call python3 from PATH, so the
# environment's bin goes first for everything that make runs
export PATH := $(VENV)/bin:$(PATH)

SIM_NETLISTS := $(LEAVES:%=build/sim/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/lvs/%.spice)
LAYOUTS := $(LEAVES:%=build/layout/%.gds)
ABSTRACTS := $(LEAVES:%=build/layout/%.lef)

.PHONY: all deps netlists symbols sim test pytest signoff pending clean \
	crossings supply-sweep iip3-mismatch iip3-extracted pad-sweep layout layout-png \
	trim-sweep supply-impedance model-curves datasheet-model model-faults plots \
	datasheet-table stability-fine gate-resistance trim-sweep-hg leakage load-coil
.NOTPARALLEL:

all: netlists

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# xschem needs its own folder in HOME, and two runs in one second can clash
build/sim/%.spice: xschem/%.sch $(SUBCELLS:%=xschem/%.sch) $(SUBCELLS:%=xschem/%.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@
	@sleep 1

build/lvs/%.spice: xschem/%.sch $(SUBCELLS:%=xschem/%.sch) $(SUBCELLS:%=xschem/%.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_ignore 1' -o $(@D) $<
	@test -s $@
	@sleep 1

# the drawn leaves and their LEF abstracts, both from one Magic run; its errors go to each one's log
layout: $(LAYOUTS) $(ABSTRACTS)

build/layout/%.gds build/layout/%.lef: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/$*.gds $(@D)/$*.lef
	$(MAGIC) $< < /dev/null > $(@D)/$*.log 2>&1 && test -s $(@D)/$*.gds && test -s $(@D)/$*.lef \
	  || { tail -20 $(@D)/$*.log; exit 1; }

layout-png: deps $(LAYOUTS)
	$(PYTHON) layout/lna_core_png.py build/layout/lna_core.gds doc/lna_core_layout.png
	$(PYTHON) layout/lna_core_png.py build/layout/lna_load.gds doc/lna_load_layout.png 900 420

# the committed box symbols of the subcells, pins in port order
symbols:
	cd xschem && tclsh make_symbol.tcl lna_gm in src tank nbias vcas vdd vss gate d1
	cd xschem && tclsh make_symbol.tcl lna_bias nbias pbias vcas vdd vss bias_trim0:in bias_trim1:in bias_trim2:in hg:in en:in en_b:in
	cd xschem && tclsh make_symbol.tcl lna_startup nbias pbias vcas vdd vss en:in en_b
	cd xschem && tclsh make_symbol.tcl lna_trim tank vss tank_trim0:in tank_trim1:in tank_trim2:in

# Python packages that the measurements and tests import. They go into a virtual
# environment under build/ because a distribution's python3 refuses installs outside one
# (PEP 668). The list of what was installed marks it as complete.
deps: build/venv/packages.txt

build/venv/packages.txt:
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest numpy matplotlib
	$(PYTHON) -m pip freeze > $@.part
	mv $@.part $@

# every bench at the typical corner
sim: deps netlists $(LAYOUTS)
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

test: deps pytest signoff pending

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists $(LAYOUTS) $(ABSTRACTS)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# records kept in runs/, made outside CI
crossings: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/crossings.py

supply-sweep: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/supply_sweep.py

pad-sweep: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/pad_sweep.py

iip3-extracted: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/iip3.py --corner tt \
	  --target iip3-extracted --output runs/iip3_extracted.md --title "IIP3 of the extracted core at tt"

iip3-mismatch: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/iip3.py --corner ff_cold --samples 16 \
	  --target iip3-mismatch --output runs/iip3_mismatch.md --title "IIP3 over mismatch at ff_cold"

trim-sweep: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/trim_sweep.py

trim-sweep-hg: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/trim_sweep.py --hg 1

supply-impedance: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/supply_impedance.py

# the model's fitted sets, its errors and its long sweeps at the five corners in both modes
model-curves: deps netlists $(LAYOUTS)
	@git diff --quiet HEAD -- || { echo "model-curves: commit first, the record names its revision"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --at hg=0,1 -j 3 --out build/records/model
	$(PYTHON) scripts/model_curves.py build/records/model/spec --revision $$(git rev-parse --short HEAD) \
	  --command "make model-curves" > build/records/model_curves.md
	mv build/records/model_curves.md runs/model_curves.md

# the datasheet's table of the fitted sets, from the last `make signoff`
datasheet-model: deps
	$(PYTHON) scripts/model_curves.py build/signoff/partrack_lna/spec --parameters \
	  --revision $$(git rev-parse --short HEAD) --command "make datasheet-model" > build/datasheet_model.rst
	mv build/datasheet_model.rst doc/datasheet_model.rst

# each planted model fault on a copy at tt in both modes, against the model rows
model-faults: deps netlists $(LAYOUTS)
	@git diff --quiet HEAD -- || { echo "model-faults: commit first, the record names its revision"; exit 1; }
	rm -rf build/model_faults
	@for patch in tests/faults/model/*.patch; do \
	  name=$$(basename $$patch .patch); copy=build/model_faults/$$name; \
	  mkdir -p $$copy/build && git archive HEAD | tar -x -C $$copy && cp -r build/sim build/layout $$copy/build/ \
	    && patch -s -d $$copy -p1 < $$patch || exit 1; \
	  echo "model-faults: $$name"; \
	  (cd $$copy && $(SIGNOFF) sim signoff/partrack_lna.toml model --corner tt --at hg=0,1 -j 2 --out out) \
	    > $$copy/sim.log 2>&1; \
	done
	@{ echo "Written by \`make model-faults\` on revision $$(git rev-parse --short HEAD). Do not edit by hand."; \
	  echo; echo "# Planted model faults"; echo; \
	  echo "Each patch of tests/faults/model was applied to a copy of the tree, and the model bench ran at tt in both modes. A fault is caught when a row is missed."; \
	  for patch in tests/faults/model/*.patch; do \
	    name=$$(basename $$patch .patch); table=build/model_faults/$$name/out/spec/table.md; \
	    echo; echo "## $$name"; echo; sed -n '1,/^$$/p' $$patch; \
	    if [ -s $$table ]; then echo "Rows missed: $$(grep -c '| missed |' $$table)."; echo; cat $$table; \
	    else echo "The run left no table: failed."; fi; \
	  done; } > build/model_faults.md
	mv build/model_faults.md runs/model_faults.md

plots: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/plots.py

# the datasheet's corner table, from the last `make signoff`
datasheet-table: deps
	$(PYTHON) scripts/datasheet_table.py

stability-fine: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/stability_fine.py

# power-down current at the corners and crossings
leakage: deps netlists $(LAYOUTS)
	SIGNOFF="$(SIGNOFF)" $(PYTHON) scripts/leakage.py

# M1 and M2's gate resistance, from the drawn fingers and the kit's tech file
gate-resistance: deps
	$(PYTHON) scripts/gate_resistance.py

# L_d and its capacitance to substrate, from the spiral's geometry and the kit's tech file
load-coil: deps
	$(PYTHON) scripts/load_coil.py
