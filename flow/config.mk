export DESIGN_NAME = lt_ctrl
export DESIGN_NICKNAME = lt_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(LT_ROOT)/rtl/lt_*.sv))
export SDC_FILE = $(LT_ROOT)/flow/lt_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# without yosys's generic abc pass, so that the counters keep the kogge-stone carry
export SYNTH_ARGS = -noabc

# repair at both corners
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# a free site on each side of every cell cuts pin access to a third and keeps a tie cell clear of npc.2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(LT_ROOT)/flow/fastroute.tcl

# antennas by diodes with a margin, after global and after detailed routing
export SKIP_ANTENNA_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(LT_ROOT)/flow/grt_antennas.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(LT_ROOT)/flow/drt_antennas.tcl
export OR_SEED = 1

# repair after the clock tree with the design's own constraints
export SKIP_CTS_REPAIR_TIMING = 1
export LT_SDC_FILE = $(SDC_FILE)
export POST_CTS_TCL = $(LT_ROOT)/flow/post_cts.tcl
