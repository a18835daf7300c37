# valset_seq: timing repair after the clock tree
# The SDC is read again with the tree built (its create_clock makes the clock ideal
# again, so propagate it), then setup and hold are repaired at both corners and the
# cells legalised.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
