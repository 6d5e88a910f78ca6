# ------------------------------------------------------------------------
# config.mk    mrl_demo block on the mrl platform
# ------------------------------------------------------------------------

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = mrl_demo
export PLATFORM    = mrl

# -- Netlist ---------------------------------------------------------------

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/mrl_demo.v
export VERILOG_FILES       = $(BLOCK_DIR)/mrl_demo.v
export SDC_FILE            = $(BLOCK_DIR)/mrl_demo.sdc

# -- Floorplan -------------------------------------------------------------

# The core's origin is a multiple of 0.48 um in x and 0.42 um in y, so cells sit on the tracks.
export DIE_AREA  = 0 0 67.20 26.88
export CORE_AREA = 4.80 6.72 62.40 20.16

# -- Netlist kept whole ----------------------------------------------------

export PRE_FLOORPLAN_TCL    = $(BLOCK_DIR)/keep_netlist.tcl
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/keep_sleep.tcl

# The floorplan stage's repair_timing stops at once with no buffer (RSZ-0022), so remove_buffers runs
# instead and removes none. Whether it would pass over a dont_touch buffer is not tested.
export REMOVE_ABC_BUFFERS = 1

# Other resizer steps off
export GPL_TIMING_DRIVEN       = 0
export DONT_BUFFER_PORTS       = 1
export SKIP_INCREMENTAL_REPAIR = 1
