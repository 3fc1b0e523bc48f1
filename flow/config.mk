export DESIGN_NAME = ossiq_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ossiq_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# the flow unsets SDC_FILE before the clock tree hook runs
export OSSIQ_SDC = $(FLOW_DIR)/constraint.sdc

# repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port budgets follow the tree, so timing is repaired once the SDC is read again after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# about 3700 um2 of cells; the core must hold one met4 and one met5 strap
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5 5 95 95
export PLACE_DENSITY = 0.5

# comparisons mapped to the kit's adders leave SUM pins driving nothing, and CTS dummy loads leave
# outputs the same way; the sign-off reads any driver without parasitics as a SPEF mismatch
export ADDER_MAP_FILE =
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
