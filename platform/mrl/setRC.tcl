# ------------------------------------------------------------------------
# setRC.tcl    kit platform layer and via parasitics
# ------------------------------------------------------------------------

source [file join $::env(FLOW_HOME) platforms ihp-sg13g2 setRC.tcl]
