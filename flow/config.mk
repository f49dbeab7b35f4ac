# Gorset control logic on sky130hd, for the stock OpenROAD flow
export DESIGN_NAME = gorset_ctrl
export DESIGN_NICKNAME = gorset_ctrl
export PLATFORM = sky130hd

export GORSET_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export GORSET_ROOT = $(abspath $(GORSET_FLOW)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(GORSET_ROOT)/rtl/*.sv))
export SDC_FILE = $(GORSET_FLOW)/gorset_ctrl.sdc

# POST_CTS_TCL reads the SDC again once the tree is built, and SDC_FILE is unset by then
export GORSET_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# The router's pin access takes minutes a pass on this build, and it runs again after each antenna repair. One
# access point a pin is enough on this sparse block and cuts a pass to about a third. The other arguments are
# the flow's defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -drc_report_iter_step 5 -min_access_points 1 -verbose 1

# Slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair after the tree runs in POST_CTS_TCL, against port budgets taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GORSET_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
