set ::clock_tree_built 1
read_sdc $::env(PUCDSM_SDC)
# Estimate the parasitics again, since the SDC sets the port loads after the earlier estimate.
estimate_parasitics -placement

# repair against the built tree
repair_timing_helper
detailed_placement
check_placement -verbose
