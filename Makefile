# BOUND build and checks

SIGNOFF ?= signoff
CONFIG ?= signoff/bound.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all layout sim crossings plots plots-por plots-offset plots-trim plots-start plots-model matplotlib test pytest signoff sweeps \
	sizing model-sweep model-cold-start clean

# Rebuild the comparator sizes and the control logic's netlist for comparison with the committed ones, and draw the core
all: build/sizing/comparator_sizes.json build/flow/bound_ctrl.spice build/layout/bound_core.gds

build/sizing/comparator_sizes.json: sizing/program.py sizing/fit.py sizing/sweep_tt.csv
	mkdir -p $(dir $@)
	$(PYTHON) sizing/program.py --output $@

# Control logic's cells, from the stock flow's synthesis alone
build/flow/bound_ctrl.spice: rtl/bound_ctrl.sv flow/config.mk flow/constraint.sdc flow/netlist.py
	$(PYTHON) flow/netlist.py --output $@

# Core layout, drawn with the klayout module of $(PYTHON_EXE)
layout: build/layout/bound_core.gds

build/layout/bound_core.gds: layout/core.py spice/bound_core.spice spice/bound_comparator.spice spice/bound_holdoff.spice
	$(PYTHON_EXE) layout/core.py

# Nominal runs of the whole circuit at one corner
# The efficiency rows also carry mismatch samples and trim stress runs, which take far longer and are left out here.
sim:
	$(SIGNOFF) sim $(CONFIG) efficiency --corner $(CORNER) --samples 0 --at vdd=1.1,1.5 --at vpk=1.8 --at trim=0 --at early=0
	$(SIGNOFF) sim $(CONFIG) cold_start --corner $(CORNER) --samples 0

# Block benches at the crossings of the specification's ranges, outside CI
CROSSINGS = ss_hot_low,ff_cold_low,ss_cold_high,ff_hot_low,ss_cold_rclow,ff_hot_rchigh

crossings: build/layout/bound_core.gds
	$(SIGNOFF) sim benches/crossings.toml por reference holdoff offset --corner $(CROSSINGS) --samples 0
	$(SIGNOFF) sim benches/crossings.toml efficiency --corner $(CROSSINGS) --samples 0 --at vdd=1.1,1.5 --at vpk=1.8 --at trim=0 --at early=0
	$(SIGNOFF) sim signoff/bound.toml cold_start_weak --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 --at vpk=1.2,1.25,1.3,1.35,1.4

# Datasheet figures and tables in doc/figures, each from its own run of this commit
# matplotlib 3.10.8 draws the plots. Each run folder records the commit and the command that made it, which the
# scripts write into every table and plot. The commit counts as modified when any file outside doc/figures is, so
# that the figures written by the first runs do not mark the later ones.
MATPLOTLIB = 3.10.8
SHEET = build/signoff/sheet
CORNERS = tt,ss_cold,ff_hot,sf_hot,fs_cold
TRIM_CODES = 0,1,2,3
EARLY = 0.0175,-0.0175,0
START_PEAKS = 1.25,1.3,1.35,1.4

# signoff sim exits non-zero when a row misses its limit or a run gives no value (a weak source that never reaches
# 1.2 V), and both are figures of the datasheet. Each script therefore goes on, and checks every run that it reads.
define sheet_run
	rm -rf $(SHEET)_$(1)
	$(SIGNOFF) sim $(CONFIG) $(2) -j 2 $(3) --out $(SHEET)_$(1) || echo "plots: signoff sim exited with $$?"
	printf 'commit %s\ncommand %s\n' "$$(git rev-parse --short=7 HEAD)$$(git diff --quiet HEAD -- . ':!doc/figures' || echo -dirty)" \
		"signoff sim $(CONFIG) $(2) -j 2 $(strip $(3) --out) $(SHEET)_$(1)" > $(SHEET)_$(1)/made_by
endef

plots: plots-por plots-offset plots-trim plots-start plots-model

matplotlib:
	$(PYTHON) -c "import matplotlib, sys; sys.exit(matplotlib.__version__ != '$(MATPLOTLIB)')" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib==$(MATPLOTLIB)

plots-por: build/layout/bound_core.gds matplotlib
	$(call sheet_run,por,por --corner $(CORNERS) --samples 0)
	$(PYTHON) doc/plots/por.py $(SHEET)_por

plots-offset: build/layout/bound_core.gds matplotlib
	$(call sheet_run,offset,offset --corner tt --samples 30)
	$(PYTHON) doc/plots/offset.py $(SHEET)_offset

plots-trim: build/layout/bound_core.gds matplotlib
	$(call sheet_run,trim,efficiency --corner tt --samples 0,--at vdd=1.5 --at vpk=1.8 --at trim=$(TRIM_CODES) --at early=$(EARLY))
	$(PYTHON) doc/plots/trim.py $(SHEET)_trim

# A source that never starts runs the whole 45 ms
plots-start: build/layout/bound_core.gds matplotlib
	$(call sheet_run,start,cold_start_weak --corner $(CORNERS) --samples 0,--at vpk=$(START_PEAKS))
	$(PYTHON) doc/plots/start.py $(SHEET)_start

# Curves of the model records in doc/model, which make model-sweep and make model-cold-start remake
plots-model: matplotlib
	$(PYTHON) doc/plots/model.py --records doc/model --output doc/figures

# Model records, outside CI
# Each takes the model's parameters from a run of the model bench at tt and writes its tables under doc/model.
MODEL_RUN = build/signoff/model_record
MODEL_PARAMETERS = $(MODEL_RUN)/spec/model/tt/model_parameters.json

$(MODEL_PARAMETERS): build/layout/bound_core.gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 -j 2 --out $(MODEL_RUN)

# The efficiency rows miss their limits at the lower amplitudes, so the exit status is set aside, and the record
# fails on any point whose run printed no figures
model-sweep: $(MODEL_PARAMETERS)
	-$(SIGNOFF) sim $(CONFIG) efficiency --corner tt --samples 0 -j 2 --at vdd=1.1,1.5 --at vpk=1.4,1.5,1.6,1.7,1.8 --at trim=0 --at early=0 --out build/signoff/model_sweep
	$(PYTHON) model/records.py sweep --parameters $(MODEL_PARAMETERS) --transistors build/signoff/model_sweep

model-cold-start: $(MODEL_PARAMETERS)
	$(PYTHON) model/records.py cold-start --parameters $(MODEL_PARAMETERS)

# Unit tests, then the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Device sweeps behind the geometric program
sweeps:
	$(PYTHON) sizing/sweep.py
	$(PYTHON) sizing/stacks.py

# Comparator sizes from the committed sweeps
sizing:
	$(PYTHON) sizing/program.py

clean:
	rm -rf build
