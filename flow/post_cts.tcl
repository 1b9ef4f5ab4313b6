# errnull decoder repair after the clock tree

# The flow has unset SDC_FILE by this step, so the constraints come from DECODER_SDC.
set ::clock_tree_built 1
source $::env(DECODER_SDC)

# repair setup and hold
repair_timing_helper
detailed_placement
check_placement -verbose
