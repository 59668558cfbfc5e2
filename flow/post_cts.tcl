# Timing repair after the clock tree

# Read the constraints again now that the tree is built, so that the port delays count from the
# registers' mean clock arrival. SDC_FILE is no longer set in this stage.
set ::clock_tree_built 1
read_sdc $::env(KELSO_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
