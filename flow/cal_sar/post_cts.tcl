# Timing repair on the built tree

# Source the constraints again so that the port delays count from the
# mean clock arrival at the registers.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
