# apus_ctrl timing repair after CTS

# time the ports against the built tree
set ::clock_tree_built 1
read_sdc $::env(APUS_CTRL_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
