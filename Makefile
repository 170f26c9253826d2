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

# records kept in runs/, made outside CI from runs/records.toml
RECORDS := runs/records.toml
CORNERS := tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh
# the 28 crossings of runs/records.toml
CROSSINGS := tt_cold_1v7,tt_cold_1v9,tt_hot_1v7,tt_hot_1v9,ss_cold_1v7_rchigh,ss_cold_1v7_rclow,ss_cold_1v9_rchigh
CROSSINGS := $(CROSSINGS),ss_cold_1v9_rclow,ss_hot_1v7_rchigh,ss_hot_1v7_rclow,ss_hot_1v9_rchigh,ss_hot_1v9_rclow,ff_cold_1v7_rchigh,ff_cold_1v7_rclow
CROSSINGS := $(CROSSINGS),ff_cold_1v9_rchigh,ff_cold_1v9_rclow,ff_hot_1v7_rchigh,ff_hot_1v7_rclow,ff_hot_1v9_rchigh,ff_hot_1v9_rclow,sf_cold_1v7
CROSSINGS := $(CROSSINGS),sf_cold_1v9,sf_hot_1v7,sf_hot_1v9,fs_cold_1v7,fs_cold_1v9,fs_hot_1v7,fs_hot_1v9
CODES := 0,1,2,3,4,5,6,7
RECORD_DIR = build/records/$@

# A record starts from a committed tree and names its revision, so a dirty tree is refused.
define record_start
	@test -z "$$(git status --porcelain)" || { echo "$@: the work tree is dirty, commit first" >&2; exit 1; }
	rm -rf $(RECORD_DIR) && mkdir -p $(RECORD_DIR)
	git rev-parse --short HEAD > $(RECORD_DIR)/revision
endef

# $(RECORD_SIM) FOLDER BENCH OPTIONS: one signoff sim on 3 cores, with its command line,
# output and exit status kept beside its folder for the formatter
RECORD_SIM = record_sim() { folder=$$1; shift; \
	command="$(SIGNOFF) sim $(RECORDS) $$* -j 3 --out $(RECORD_DIR)/$$folder"; \
	echo "$$command" > $(RECORD_DIR)/$$folder.command; \
	$$command > $(RECORD_DIR)/$$folder.log 2>&1; echo $$? > $(RECORD_DIR)/$$folder.status; }; record_sim

# $(call record_tables,NAME): the formatter, writing runs/NAME.md
record_tables = $(PYTHON) scripts/record_tables.py runs/$(1).md --target $@ \
	--revision "$$(cat $(RECORD_DIR)/revision)"

crossings: deps netlists $(LAYOUTS)
	$(record_start)
	$(foreach bench,sparam powerup tone2,$(RECORD_SIM) $(bench) $(bench) --corner $(CROSSINGS) --at hg=0,1 --samples 0;)
	$(call record_tables,crossings) --title "Crossings" \
	  --about "The sparam, powerup and tone2 benches at 28 crossings of process (tt, ss, ff, sf, fs), -40 and 105 C and 1.7 and 1.9 V, with the resistors and capacitors high and low against ss and ff, in normal mode and in high gain." \
	  --not-run "mismatch samples; the rows that hold at tt only (power, current_hg, power_hg) are not judged at the crossings" \
	  --figures sparam.s21_db,sparam.s11_db,sparam.s22_db,sparam.mu_min,sparam.mu_prime_min,sparam.qs,sparam.vds_m1,powerup.idd_ma,powerup.power_mw,tone2.iip3_dbm \
	  $(RECORD_DIR)/sparam $(RECORD_DIR)/powerup $(RECORD_DIR)/tone2

supply-sweep: deps netlists $(LAYOUTS)
	$(record_start)
	$(RECORD_SIM) powerup powerup --corner tt,ff_cold --at vdd=1.7,1.8,1.9 --at hg=0,1 --samples 0
	$(call record_tables,supply_sweep) --title "Supply current against supply voltage" \
	  --about "The powerup bench at tt and ff_cold with vdd at 1.7, 1.8 and 1.9 V, in both modes. The design aims at a change of 5% or less of the 1.8 V current from 1.7 to 1.9 V." \
	  --not-run "mismatch samples" --figures powerup.idd_ma,powerup.power_mw $(RECORD_DIR)/powerup

pad-sweep: deps netlists $(LAYOUTS)
	$(record_start)
	$(RECORD_SIM) sparam sparam --corner $(CORNERS) --at pad_in=70f,100f,130f --at lg=13n,13.5n,14n,14.5n,15n,15.5n,16n,16.5n,17n --at hg=0 --samples 0
	$(call record_tables,pad_sweep) --title "Match against the input pad's capacitance" \
	  --about "The sparam bench with the input pad and its ESD (pad_in, 100 fF estimated) 30% lighter and heavier, and L_g (lg, 14.5 nH in the design) from 13 to 17 nH, at the five corners in normal mode." \
	  --not-run "high gain, mismatch samples" \
	  --figures sparam.s11_db,sparam.s21_db,sparam.qs,sparam.mu_min $(RECORD_DIR)/sparam

iip3-extracted: deps netlists $(LAYOUTS)
	$(record_start)
	$(RECORD_SIM) tone2 tone2 --corner tt --samples 0
	$(call record_tables,iip3_extracted) --title "IIP3 of the extracted core at tt" \
	  --about "The tone2 bench at tt, in normal mode and in high gain." --not-run "mismatch samples" \
	  --figures tone2.iip3_dbm,tone2.iip3_low_dbm,tone2.iip3_high_dbm,tone2.gain_db $(RECORD_DIR)/tone2

iip3-mismatch: deps netlists $(LAYOUTS)
	$(record_start)
	$(RECORD_SIM) tone2 tone2 --corner ff_cold --at hg=0 --samples 16
	$(call record_tables,iip3_mismatch) --title "IIP3 over mismatch at ff_cold" \
	  --about "The tone2 bench at ff_cold in normal mode, nominal and over 16 mismatch samples of signoff's fixed seeds." \
	  --not-run "high gain, and the samples of the other tone2 figures" \
	  --figures tone2.iip3_dbm,tone2.iip3_low_dbm,tone2.iip3_high_dbm,tone2.gain_db $(RECORD_DIR)/tone2

trim-sweep: HG = 0
trim-sweep-hg: HG = 1
trim-sweep trim-sweep-hg: deps netlists $(LAYOUTS)
	$(record_start)
	$(foreach trim,tank_code bias_code,$(foreach bench,sparam sparam_peak noise tone2,$(RECORD_SIM) $(bench)_$(trim) $(bench) --corner $(CORNERS) --at hg=$(HG) --at $(trim)=$(CODES) --samples 0;))
	$(call record_tables,$(subst -,_,$@)) --title "Trim codes$(if $(filter 1,$(HG)), in high gain)" \
	  --about "The sparam, noise and tone2 benches at the five corners with hg at $(HG), tank_code from 0 to 7 at bias_code 4 and bias_code from 0 to 7 at tank_code 4. A higher tank_code adds capacitance to the drain tank, and a higher bias_code raises the bias current. The sparam_peak bench runs the sparam deck again and places the S21 peak (measure/s21_peak.py)." \
	  --not-run "mismatch samples, $(if $(filter 1,$(HG)),normal mode,high gain)" \
	  --figures sparam_peak.s21_peak_ghz,sparam.s21_db,sparam.s11_db,sparam.s22_db,sparam.mu_min,sparam.mu_prime_min,sparam.vgs_m1,noise.nf_db,tone2.iip3_dbm \
	  $(foreach trim,tank_code bias_code,$(foreach bench,sparam sparam_peak noise tone2,$(RECORD_DIR)/$(bench)_$(trim)))

supply-impedance: deps netlists $(LAYOUTS)
	$(record_start)
	$(RECORD_SIM) supply_impedance supply_impedance --corner $(CORNERS) --samples 0
	$(call record_tables,supply_impedance) --title "Supply impedance at the chip" \
	  --about "benches/supply_impedance.sp drives 1 A of AC current from the chip's vss into its vdd with the whole LNA, its supply bonds and 50 ohm ports in place and the board's supply an AC short, from 1 MHz to 20 GHz at 100 points a decade. The voltage between the two nodes is the impedance in ohm. The 60 pF of decoupling and the 1 nH bonds form one parallel resonance, whose peak is a point of the sweep." \
	  --not-run "mismatch samples, high gain" $(RECORD_DIR)/supply_impedance

stability-fine: deps netlists $(LAYOUTS)
	$(record_start)
	$(RECORD_SIM) sparam_fine sparam_fine --corner $(CORNERS) --at hg=0,1 --at tank_code=0,4,7 --samples 0
	$(call record_tables,stability_fine) --title "Stability on a 1 MHz grid" \
	  --about "benches/sparam_fine.sp repeats the S-parameter sweep of the sparam bench from 4 to 8 GHz in 1 MHz steps, between the 10 MHz points at which the sparam bench judges mu and mu'. It was run at the five corners at tank codes 0, 4 and 7, in both modes. measure/fine_stability.py gives the lowest mu and mu' of the sweep and their frequencies." \
	  --not-run "mismatch samples, the bias codes other than 4" $(RECORD_DIR)/sparam_fine

# power-down current at the corners and crossings
leakage: deps netlists $(LAYOUTS)
	$(record_start)
	$(RECORD_SIM) powerup powerup --corner $(CORNERS),$(CROSSINGS) --at en=0 --samples 0
	$(call record_tables,leakage) --title "Supply current in power-down" \
	  --about "The powerup bench with en at 0 at the five corners and the 28 crossings of runs/crossings.md. It ramps the supply from zero in 10 us and averages the supply current from 19 to 20 us. The row pd_current judges it at tt, and the design aims at 20 uA or less at ff_hot." \
	  --not-run "mismatch samples" --figures powerup.idd_ua $(RECORD_DIR)/powerup

# the model's fitted sets, its errors and its long sweeps at the five corners in both modes
model-curves: deps netlists $(LAYOUTS)
	@git diff --quiet HEAD -- || { echo "model-curves: commit first, the record names its revision"; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --at hg=0,1 -j 3 --out build/records/model
	$(PYTHON) scripts/model_curves.py build/records/model/spec --revision $$(git rev-parse --short HEAD) \
	  --command "make model-curves" > build/records/model_curves.md
	mv build/records/model_curves.md runs/model_curves.md

# the datasheet's model tables, from the last `make signoff`; SIGNED names its revision
SIGNED ?= $$(git rev-parse --short HEAD)
datasheet-model: deps
	$(PYTHON) scripts/model_curves.py build/signoff/partrack_lna/spec --parameters \
	  --revision $(SIGNED) --command "make datasheet-model" > build/datasheet_model.rst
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
	    > $$copy/sim.log 2>&1 || echo "model-faults: $$name missed a row or failed"; \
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

# the datasheet's plots, from runs of their own and the records of the trim sweep,
# the supply impedance and the model's compression
plots: deps netlists $(LAYOUTS)
	$(record_start)
	$(foreach bench,sparam noise,$(RECORD_SIM) $(bench) $(bench) --corner $(CORNERS) --samples 0;)
	$(RECORD_SIM) tone2 tone2 --corner ss_cold --samples 0
	$(PYTHON) scripts/plots.py $(RECORD_DIR)

# the datasheet's corner table, from the last `make signoff`
datasheet-table: deps
	$(PYTHON) scripts/datasheet_table.py

# M1 and M2's gate resistance, from the drawn fingers and the kit's tech file
gate-resistance: deps
	$(PYTHON) scripts/gate_resistance.py

# L_d and its capacitance to substrate, from the spiral's geometry and the kit's tech file
load-coil: deps
	$(PYTHON) scripts/load_coil.py
