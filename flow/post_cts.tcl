# POST_CTS_TCL of the SECAL logic's flow (signoff help closing): with the tree built, read the SDC
# again (propagated clocks, the port delays against the built tree), then repair setup and hold
# at both library corners and legalise. The flow's own repair after CTS is off
# (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(SECAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
