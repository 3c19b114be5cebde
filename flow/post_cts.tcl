#------------------------------------------------------------------------------
# post_cts.tcl   timing repair on the built clock tree
#------------------------------------------------------------------------------
# The SDC is read again with the tree in place, so that the port budgets count
# from the registers' mean clock arrival before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(MDLL_SDC_FILE)

repair_timing_helper

source $::env(MDLL_PADDING_TCL)
detailed_placement
check_placement -verbose
