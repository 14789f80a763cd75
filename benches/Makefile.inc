crossings_saved_goal := $(.DEFAULT_GOAL)

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS := typ_cold_low fast_hot_low slow_hot_low ss_bcs ff_wcs
CROSSINGS_BENCHES ?= sparam power arm comparator steer trim system trim_mc
# mismatch samples for trim_mc, none by default
CROSSINGS_SAMPLES ?=
CROSSINGS_TARGETS := $(addprefix crossings-,$(CROSSINGS))

# each corner is one make job on one core: make -j2 crossings runs two at once
.PHONY: crossings $(CROSSINGS_TARGETS)
crossings: $(CROSSINGS_TARGETS)

# signoff sim empties its folder, so the printed figures are kept beside it
$(CROSSINGS_TARGETS): crossings-%: cosim extract
	mkdir -p $(CROSSINGS_DIR)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $* -j 1 \
		$(if $(CROSSINGS_SAMPLES),--samples $(CROSSINGS_SAMPLES)) \
		--out $(CROSSINGS_DIR)/$* > $(CROSSINGS_DIR)/$*.txt 2>&1; \
		status=$$?; cat $(CROSSINGS_DIR)/$*.txt; exit $$status

.DEFAULT_GOAL := $(crossings_saved_goal)

# dc block side sweep of the rf rows, outside CI (doc/rf.md)
.PHONY: block-sweep
block-sweep:
	bash benches/block_sweep.sh

# mode changes at codes 1 and 15 at the three corners, outside CI (doc/transitions.md)
TRANSITIONS_DIR := build/transitions
.PHONY: transitions
transitions: cosim extract
	mkdir -p $(TRANSITIONS_DIR)
	signoff sim $(CONFIG) transition --corner typ,slow,fast -j 3 --out $(TRANSITIONS_DIR)/run \
		> $(TRANSITIONS_DIR)/transitions.txt 2>&1; \
		status=$$?; cat $(TRANSITIONS_DIR)/transitions.txt; exit $$status

# every sel pulse and run of back-to-back edges at the three corners, outside CI (doc/transitions.md)
PULSES_DIR := build/pulses
.PHONY: pulses
pulses: cosim extract
	mkdir -p $(PULSES_DIR)
	signoff sim $(CONFIG) pulses --corner typ,slow,fast -j 3 --out $(PULSES_DIR)/run \
		> $(PULSES_DIR)/pulses.txt 2>&1; \
		status=$$?; cat $(PULSES_DIR)/pulses.txt; exit $$status

# human-body pulse into ant at the three corners, outside CI (doc/esd.md)
ESD_DIR := build/esd
.PHONY: esd
esd: extract
	mkdir -p $(ESD_DIR)
	signoff sim $(CONFIG) esd --corner typ,slow,fast -j 2 --out $(ESD_DIR)/run > $(ESD_DIR)/esd.txt 2>&1; \
		status=$$?; cat $(ESD_DIR)/esd.txt; exit $$status

# power handling of the through path, outside CI (doc/power_handling.md)
.PHONY: power-sweep
power-sweep: cosim extract
	bash benches/power_sweep.sh

# datasheet plots from the last `make signoff` and from doc/power_sweep.csv, outside CI;
# matplotlib comes from PyPI into a venv under build/
PLOT_VENV := build/venv
.PHONY: plots
$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install --quiet matplotlib==3.11.2

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python benches/plots.py

# trim search over held-out mismatch draws, beyond the sign-off's 40 at slow, outside CI (doc/trim.md)
HELDOUT_SAMPLES ?= 40
HELDOUT_JOBS ?= 2
HELDOUT_DIR := build/heldout
.PHONY: trim-heldout trim-heldout-typ trim-heldout-slow
trim-heldout: trim-heldout-typ trim-heldout-slow

trim-heldout-typ: HELDOUT_SEED = 21
trim-heldout-slow: HELDOUT_SEED = 22
trim-heldout-typ trim-heldout-slow: trim-heldout-%: cosim extract
	mkdir -p $(HELDOUT_DIR)
	signoff sim $(CONFIG) trim_mc --corner $* --samples $(HELDOUT_SAMPLES) --seed $(HELDOUT_SEED) -j $(HELDOUT_JOBS) \
		--out $(HELDOUT_DIR)/$* > $(HELDOUT_DIR)/$*.txt 2>&1; \
		status=$$?; tail -n 5 $(HELDOUT_DIR)/$*.txt; exit $$status

# the macro set for pads of 0 to 110 fF, each with the pad itself 15% either side, outside CI (doc/rf.md);
# the antenna end of the junction section holds 96.5 fF, so the last point is past what it absorbs
PAD_SWEEP_DIR := build/pad_sweep
PAD_SWEEP_CPAD ?= 0,20f,40f,61f,80f,96f,110f
.PHONY: pad-sweep
pad-sweep: cosim extract
	mkdir -p $(PAD_SWEEP_DIR)
	signoff sim $(CONFIG) sparam --corner typ,slow,fast --at cpad=$(PAD_SWEEP_CPAD) -j 3 --out $(PAD_SWEEP_DIR)/run \
		> $(PAD_SWEEP_DIR)/pad_sweep.txt 2>&1; \
		status=$$?; grep -E '^sparam ' $(PAD_SWEEP_DIR)/pad_sweep.txt; exit $$status
