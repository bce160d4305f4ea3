# Verilator model of dalo_counter for ngspice's d_cosim (make cosim)

COSIM_DIR     := build/cosim
COSIM_SO      := $(COSIM_DIR)/dalo_counter_cosim.so
COSIM_SOURCES := rtl/dalo_counter_cosim.sv rtl/dalo_counter.sv
COSIM_BAND_LO ?= 0
COSIM_BAND_HI ?= 8191

.PHONY: cosim
cosim: $(COSIM_SO)

# vlnggen names its output after the first source ending in .v, so the wrapper is linked in
# under that name. It exits 0 even when Verilator fails, so the library itself is checked.
# OBJCACHE and MAKEFLAGS are cleared to keep ccache and the caller's jobserver out of the build.
$(COSIM_SO): $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/dalo_counter_cosim.sv) $(COSIM_DIR)/dalo_counter_cosim.v
	cd $(COSIM_DIR) && MAKEFLAGS= OBJCACHE= ngspice vlnggen -- \
		--top-module dalo_counter_cosim \
		-GBAND_LO=$(COSIM_BAND_LO) -GBAND_HI=$(COSIM_BAND_HI) \
		dalo_counter_cosim.v $(abspath rtl/dalo_counter.sv) \
		< /dev/null > vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built"; exit 1; }
