# figtoa_cal through the stock ORFS flow on sky130hd (flow/run.sh drives it:
# make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build folder>).

# The project's root, from this file's place (flow/..), so that no path of one
# machine is written here; run.sh exports it, and the rule below finds it when
# the flow is run by hand.
ifeq ($(FIGTOA_ROOT),)
  FIGTOA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
export FIGTOA_ROOT

export DESIGN_NAME = figtoa_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FIGTOA_ROOT)/rtl/figtoa_cal.sv
export SDC_FILE      = $(FIGTOA_ROOT)/flow/figtoa_cal.sdc

# SystemVerilog (typedef enum, always_ff, int parameters): Yosys's own reader
# is not enough, slang (built into Yosys as read_slang) reads it as written.
export SYNTH_HDL_FRONTEND = slang

# About 390 cells, 3,100 um2: 40% utilisation leaves room for the hold buffers
# of both corners and for the router; 0.60 density spreads them enough that
# detailed routing closes with no DRC.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The flow repairs timing at every corner it is given, not only at typical:
# slow (ss, 100 C, 1.60 V) for setup and fast (ff, -40 C, 1.95 V) for hold,
# the corners run.sh times the routed block at. The platform's lib/ has typical
# only; these come from the PDK's cell library.
SKY130HD_LIB   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns above zero: the flow's estimated parasitics and
# sign-off's extracted ones differ by some tens of ps on this block.
export HOLD_SLACK_MARGIN = 0.1
