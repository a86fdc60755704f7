# BOUND build and checks

SIGNOFF ?= signoff
CONFIG ?= signoff/bound.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all layout sim crossings test pytest signoff sweeps sizing model-sweep model-cold-start clean

# Rebuild the comparator sizes for comparison with the committed ones, and draw the core
all: build/sizing/comparator_sizes.json build/layout/bound_core.gds

build/sizing/comparator_sizes.json: sizing/program.py sizing/fit.py sizing/sweep_tt.csv
	mkdir -p $(dir $@)
	$(PYTHON) sizing/program.py --output $@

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
