# ------------------------------------------------------------------------
# make_tracks.tcl    routing tracks of the template
# ------------------------------------------------------------------------

source [file join $::env(PLATFORM_DIR) .. .. template tracks.tcl]
