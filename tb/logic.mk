# Logic bench and reset test of dalo_counter in Icarus, built and run in $SIGNOFF_DIR or build/tb

TB_DIR         := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/tb)
IVERILOG       ?= iverilog
VVP            ?= vvp
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

LOGIC_SOURCES := tb/dalo_vco_model.sv tb/dalo_counter_tb.sv rtl/dalo_counter.sv
RESET_SOURCES := tb/dalo_counter_reset_tb.sv rtl/dalo_counter.sv

.PHONY: logic-bench reset-test

# Both rebuild on every call, because signoff gives each run a fresh folder.
logic-bench:
	@mkdir -p $(TB_DIR)
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $(TB_DIR)/logic_bench.vvp $(LOGIC_SOURCES)
	@cd $(TB_DIR) && $(VVP) -n logic_bench.vvp

# Icarus powers every 4-state register up unknown, which is what the test needs. It must
# never be given a flag or define that sets initial values.
reset-test:
	@mkdir -p $(TB_DIR)
	@$(IVERILOG) $(IVERILOG_FLAGS) -o $(TB_DIR)/reset_test.vvp $(RESET_SOURCES)
	@cd $(TB_DIR) && $(VVP) -n reset_test.vvp
