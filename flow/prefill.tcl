# Before detailed routing (PRE_DETAIL_ROUTE_TCL in flow/config.mk): the filler cells
# (FILL_CELLS, no decap cells) go in before the router runs, so that it routes around them;
# the stock fill step after routing then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
