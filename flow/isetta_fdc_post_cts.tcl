set ::clock_tree_built 1
log_cmd read_sdc $::env(FDC_SDC_FILE)
log_cmd estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
