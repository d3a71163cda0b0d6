# Final figures of ifc_seq at one corner, on the routed database and its SPEF
foreach name {IFC_LIBERTY IFC_RESULTS IFC_SDC} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(IFC_RESULTS)

read_liberty $::env(IFC_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(IFC_SDC)
set_propagated_clock [all_clocks]

# paths for the record
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# antennas
check_antennas

# cells without fill and taps
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts "cells = $cells"
puts [format "cell_area_um2 = %.2f" $area]
puts [format "die_area_um2 = %.2f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]

# worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
