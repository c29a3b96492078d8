# Controller through the stock flow on sky130_fd_sc_hd

FANREF_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FANREF_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fanref_ctrl
export DESIGN_NICKNAME = fanref_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FANREF_FLOW)/../rtl/fanref_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FANREF_FLOW)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed again under our own name.
export FANREF_SDC = $(FANREF_FLOW)/constraint.sdc

# Timing corners, the Liberty nearest the supply ends (1.62 and 1.98 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FANREF_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FANREF_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired once the tree is built, with the SDC read again for propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FANREF_FLOW)/post_cts.tcl

# Tie cell padding
export PRE_DETAIL_PLACE_TCL = $(FANREF_FLOW)/pad_tie.tcl
export PRE_CTS_TCL = $(FANREF_FLOW)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FANREF_FLOW)/pad_tie.tcl

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5.52 5.44 94.48 94.56
export PLACE_DENSITY = 0.55
