# ------------------------------------------------------------------------
# pdn.tcl    power grid with header switches
# ------------------------------------------------------------------------

source [file join $::env(PLATFORM_DIR) supplies.tcl]

# -- Domain and switch -----------------------------------------------------

set_voltage_domain -name {CORE} -power {VDDC} -ground {VSS} -switched_power {VDD}
define_power_switch_cell -name mrl_hdrsw_1 -control SLEEP -power_switchable VDD -power VDDC -ground VSS
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {Metal5} \
  -power_switch_cell mrl_hdrsw_1 -power_control SLEEP

# -- Stripes ---------------------------------------------------------------

# The VDDC strap's centre must lie on a site edge, because pdngen places the header under it by site
# edges. The VDD strap at its own offset joins the VDD rail of every row pair.
add_pdn_stripe -grid {core} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {core} -layer {Metal4} -width {0.68} -pitch {57.6}  -offset {28.8} -spacing {1.0} -nets {VDDC VSS}
add_pdn_stripe -grid {core} -layer {Metal4} -width {0.68} -pitch {57.6}  -offset {9.6}                 -nets {VDD}
add_pdn_stripe -grid {core} -layer {Metal5} -width {0.88} -pitch {13.44} -offset {3.36} -spacing {1.0} -nets {VDDC VSS}

# -- Connections -----------------------------------------------------------

# Use the kit's double-cut Via1_DC2R from the rails. Its Metal2 pad meets the least area and stays
# 0.375 um from the VDDC bands, while pdngen's own single-cut via gets a stretched pad 0.16 um from them
# and Via1_DC2L puts its shapes off the 5 nm grid.
add_pdn_connect -grid {core} -layers {Metal1 Metal4} -fixed_vias {Via1_DC2R}

# Header VDDC bands and straps
add_pdn_connect -grid {core} -layers {Metal2 Metal4}
add_pdn_connect -grid {core} -layers {Metal4 Metal5}
