# timing repair once the tree is built

# The flow has dropped SDC_FILE by this stage, so the constraints come in
# under a name of our own.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
