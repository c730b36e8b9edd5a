# ORFS has dropped SDC_FILE by this step, so the constraints come in under a name of their own
set ::clock_tree_built 1
source $::env(DECIM_SDC)
repair_timing_helper
detailed_placement
