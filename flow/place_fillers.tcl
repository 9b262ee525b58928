filler_placement $::env(ALRIF_FILLERS)
check_placement
