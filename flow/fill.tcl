# fillers before detailed routing, so that its violation count covers them
filler_placement $::env(FILL_CELLS)
check_placement
