#-------------------------------------------------------------------------------
# fill.tcl                 Filler cells ahead of detailed routing
#-------------------------------------------------------------------------------

# Fillers placed before detailed routing are seen by the router, so its DRC
# report covers them too. The later fill step of the flow then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
