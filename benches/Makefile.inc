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
