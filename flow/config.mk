# ifc_seq through the stock ORFS flow on sky130hd
export DESIGN_NAME = ifc_seq
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ifc_seq.sv
export SDC_FILE = $(FLOW_DIR)/ifc_seq.sdc
export IFC_SDC = $(SDC_FILE)

# slang reads the SystemVerilog, and the define selects the kit's clock gate
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -DIFC_KIT_CELLS

# timing at both extremes of the supply and temperature range
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, about 40 % utilisation with the port and tree buffers
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# plain buffers at the ports, where the placer's own pick was a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# the port budgets follow the tree, so timing is repaired once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
