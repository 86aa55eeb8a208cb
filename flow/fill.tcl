# Fill before detailed routing

# Fill the rows now, so that the router sees the fill and its report covers it
filler_placement $::env(FILL_CELLS)
check_placement
