# ------------------------------------------------------------------------
# config.mk    mosretainlatch platform for OpenROAD-flow-scripts
# ------------------------------------------------------------------------

export PROCESS = ihp-sg13g2
KIT_PLATFORM  := $(FLOW_HOME)/platforms/ihp-sg13g2
MRL_ROOT      := $(abspath $(PLATFORM_DIR)/../..)

# -- Views -----------------------------------------------------------------

# The sites must come before the cells that name them.
export TECH_LEF         = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF           = $(MRL_ROOT)/template/mrl_site.lef
export ADDITIONAL_LEFS += $(MRL_ROOT)/template/mrl_site_2.lef $(sort $(wildcard $(MRL_ROOT)/lef/mrl_*.lef))

export LIB_FILES        = $(MRL_ROOT)/build/lib/tt/mrl.lib
export GDS_FILES        = $(sort $(wildcard $(MRL_ROOT)/build/gds/mrl_*.gds))
export DONT_USE_CELLS   = mrl_fill_1 mrl_tap_1 mrl_hdrsw_1

# -- Synthesis -------------------------------------------------------------

# A block gives a structural netlist. The library has no tie cell and no buffer, so no step may ask for
# one.
export SKIP_REPAIR_TIE_FANOUT = 1

# -- Floorplan -------------------------------------------------------------

export PLACE_SITE        = mrl_site
export ADDITIONAL_SITES  = mrl_site_2

# Taps are placed by POST_PDN_TCL, after pdngen, because pdngen moves at most one overlapping instance
# per header. The tapcell step itself only cuts rows around blockages.
export TAPCELL_TCL       =
export POST_PDN_TCL     ?= $(PLATFORM_DIR)/tapcell.tcl
export TAP_CELL_NAME     = mrl_tap_1
export ENDCAP_CELL_NAME  = mrl_fill_1
export PDN_TCL          ?= $(PLATFORM_DIR)/pdn.tcl

export IO_PLACER_V      ?= Metal2
export IO_PLACER_H      ?= Metal3

# -- Place -----------------------------------------------------------------

export PLACE_DENSITY ?= 0.70

# -- Route -----------------------------------------------------------------

export MIN_ROUTING_LAYER    ?= Metal2
export MAX_ROUTING_LAYER    ?= Metal5
export FASTROUTE_TCL        ?= $(KIT_PLATFORM)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/vddc_blockage.tcl

# No antenna diode in the library
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT  = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Fill and supply check
export FILL_CELLS             = mrl_fill_1
export POST_FINAL_REPORT_TCL ?= $(PLATFORM_DIR)/check_supplies.tcl

# -- Reports ---------------------------------------------------------------

# Skip the metrics report, because with no timing tables its slew check gives a NaN on which Tcl's
# format stops the global route and final stages.
export SKIP_REPORT_METRICS = 1

# -- Parasitics and finishing ----------------------------------------------

export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
# ORFS looks for a layer map only under $(FLOW_HOME)/platforms/$(PLATFORM), so the kit's map is named here.
export GDS_LAYER_MAP     = $(KIT_PLATFORM)/sg13g2.map
