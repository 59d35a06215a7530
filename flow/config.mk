# ------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings of the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = pfm_seq
export DESIGN_NICKNAME = pfm_seq
export PLATFORM        = sky130hd
export NUM_CORES       = 3

export VERILOG_FILES = $(ROOT_DIR)/rtl/pfm_seq.sv
export SDC_FILE      = $(FLOW_DIR)/pfm_seq.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# extraction rules of the timing after routing, max RC slow, min RC fast
SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2

# The low-power flow's isolation cells and level shifters belong to no power
# domain here. The platform lists them one by one, and the pattern keeps out
# any that the list misses.
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# The SDC is read again once the tree is built, and repair runs there
# instead of inside the tree step. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export PFM_SDC                = $(SDC_FILE)
