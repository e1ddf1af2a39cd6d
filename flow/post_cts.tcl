# Timing repair after the clock tree
# The SDC counts port delays from the registers' mean clock arrival, which exists only once the
# tree is built, so it is read again here before the flow's usual repair at this step.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
