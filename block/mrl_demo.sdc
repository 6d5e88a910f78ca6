# ------------------------------------------------------------------------
# mrl_demo.sdc    constraints of mrl_demo
# ------------------------------------------------------------------------

# No clock is declared, because the Liberty has no timing tables and the library has no buffer for a
# tree. PHI1 and PHI2 are plain inputs until the Liberty has tables.
