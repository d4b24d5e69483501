export DESIGN_NAME = test_ctrl
export PLATFORM    = sky130hd

# Paths count from the project's root, which run.sh passes in.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
# The flow hands the SDC's period to ABC as picoseconds, and this SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4   # on the unithd site and row grid
export PLACE_DENSITY = 0.3

# CORNERS
# The Liberty views lie beyond the specification's 0 to 70 C and 1.62 to 1.98 V on both sides.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
