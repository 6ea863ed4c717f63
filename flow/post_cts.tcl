# POST_CTS_TCL of flow/config.mk: with the tree built, the SDC again (the
# flow unset SDC_FILE by now, so its path comes as GATVO_SDC), then the
# timing repair that SKIP_CTS_REPAIR_TIMING held back, and legal places.
set ::clock_tree_built 1
read_sdc $::env(GATVO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
