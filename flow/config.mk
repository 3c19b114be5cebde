#------------------------------------------------------------------------------
# config.mk   stock OpenROAD flow settings for mdll_logic
#------------------------------------------------------------------------------
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT    ?= /opt/pdk

export DESIGN_NAME     = mdll_logic
export DESIGN_NICKNAME = mdll_logic
export PLATFORM        = sky130hd

# Sources and constraints
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/logic/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads
# the SDC under a name of its own.
export MDLL_SDC_FILE = $(SDC_FILE)

# ABC takes the WRAP period in ps, because the flow would otherwise pass
# the first -period of the SDC, in ns, as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 5940

# Corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# At 40 % and the platform's 0.60 the router took twice as long for the
# same result.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl

# Legalisation
export MDLL_PADDING_TCL     = $(PROJECT_DIR)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(MDLL_PADDING_TCL)
export PRE_CTS_TCL          = $(MDLL_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(MDLL_PADDING_TCL)

# Run
# Six cores leave two for the unit tests and dline's sign-off beside the
# flow in make test. At 6 cores the flow gave the same 6_final.def and
# 6_final.v, byte for byte, as at 2, in 256 s against 462 s alone.
export OR_SEED   = 1
export NUM_CORES = 6
