sar_saved_goal := $(.DEFAULT_GOAL)

SAR_COSIM_DIR := build/cosim
SAR_COSIM_LIB := $(SAR_COSIM_DIR)/portis_sar_cosim.so
SAR_COSIM_SOURCES := rtl/portis_sar_cosim.sv rtl/portis_sar.sv

.PHONY: cosim
cosim: $(SAR_COSIM_LIB)

# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes .so and _obj_dir. ngspice also exits 0 when Verilator
# fails, so the rename is what stops the build on an error.
$(SAR_COSIM_LIB): $(SAR_COSIM_SOURCES) rtl/Makefile.inc
	rm -rf $(SAR_COSIM_DIR)
	mkdir -p $(SAR_COSIM_DIR)
	cd $(SAR_COSIM_DIR) && ngspice vlnggen -- --build-jobs 2 \
		--top-module portis_sar_cosim $(abspath $(SAR_COSIM_SOURCES))
	mv $(SAR_COSIM_DIR)/.so $@

# keep the including makefile's default goal
.DEFAULT_GOAL := $(sar_saved_goal)
