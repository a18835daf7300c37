# valset_seq: fillers before detailed routing (no decap cells)
filler_placement $::env(FILL_CELLS)
check_placement
