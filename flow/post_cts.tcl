# Port delays count from the mean clock arrival at the registers, which only
# exists once the tree is built, so the constraints are read again here and
# timing is repaired against them.
set ::clock_tree_built 1
source $::env(IFC_SDC)

source [file join [file dirname [info script]] padding.tcl]
repair_timing_helper
detailed_placement
check_placement -verbose
