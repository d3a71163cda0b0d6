# Pin plan: controls enter on the left, the trim lines leave in order along
# the top towards the master's tap switches, DATA and READY leave on the right
set_io_pin_constraint -pin_names {pd clk slice trim[0] trim[1] trim[2] trim[3]} -region left:*

set trim_lines {}
for {set index 0} {$index < 16} {incr index} { lappend trim_lines "sel\[$index\]" }
set_io_pin_constraint -group -order -pin_names $trim_lines -region top:*

set_io_pin_constraint -pin_names {data ready} -region right:*
