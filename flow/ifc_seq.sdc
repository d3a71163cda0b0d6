# ifc_seq constraints, for the flow and for the final timing
source /opt/signoff/sdc.tcl

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd slice trim[*]}]
set_load 0.02 [all_outputs]

# READY and DATA leave on the clock
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 20.0 [get_ports {ready data}]
set_output_delay {*}$outside -min 0.0 [get_ports {ready data}]

# PD is asynchronous. Its release is synchronised by release_sync, and the
# counter's reset is removed while its clock gate is still closed, so PD has
# only a bound and no hold check.
set_max_delay 20.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# SLICE is the slicer's asynchronous output and reaches DATA through one
# gate. OpenSTA takes DATA's output delay off this bound, so 30 ns leaves
# SLICE 10 ns to the pin.
set_max_delay 30.0 -from [get_ports slice] -to [get_ports data]
set_false_path -hold -from [get_ports slice]

# TRIM is static while the channel runs
set_max_delay 20.0 -from [get_ports {trim[*]}] -to [get_ports {sel[*]}]
set_false_path -hold -from [get_ports {trim[*]}]
