# ------------------------------------------------------------------------
# blockage_case.tcl    VDDC blockage step cases
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]

# Row pair sharing the VDD rail
row r0 0    100 R0
row r1 3.36 100 MX

# Latches in all four orientations, header over the pair
place mrl_latref_1 a0  0     0    R0
place mrl_latref_1 a1  6.72  0    MY
place mrl_latref_1 b0  0     3.36 MX
place mrl_latst_1  b1  6.72  3.36 R180
place mrl_hdrsw_1  h0  24.0  0    R0

# An unflipped latch in the FS row, whose band lies outside every blockage
if {$::env(MRL_CASE) eq "wrong_flip"} {
    place mrl_latvbst_1 b2 14.40 3.36 R0
}

set ::env(PLATFORM_DIR) [file join $root platform mrl]
source [file join $root platform mrl vddc_blockage.tcl]
