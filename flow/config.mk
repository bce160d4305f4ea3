# ORFS configuration of dalo_counter on sky130_fd_sc_hd (run through flow/run.sh)

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dalo_counter
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/dalo_counter.sv
export SDC_FILE      = $(FLOW_DIR)/dalo_counter.sdc

# Corners
# Cells at 1.6 V are slower cold than hot, so the slow corner is ss at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Leave the counter and timer increments to abc. The kit's half-adder map ripples
# through 12 cells and misses div_clk by 0.9 ns at the slow corner.
export ADDER_MAP_FILE :=

# Floorplan and placement
# A fixed core keeps the met4 straps 5 um clear of the pins on the die edge. Sized from
# utilisation, the last strap landed on the met3 pins and left five spacing violations.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 5 5 95 95
export PLACE_DENSITY = 0.60

# Repair
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
export NUM_CORES = 2
