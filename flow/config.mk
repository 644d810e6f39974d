# =============================================================================
# config.mk    the logic in the stock sky130hd flow
# =============================================================================
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------- design
export DESIGN_NAME     = hemmer_tap_logic
export DESIGN_NICKNAME = hemmer_tap_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/logic/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/hemmer_tap_logic.sdc

# ---------------------------------------------------------------- synthesis
# Yosys's own abc pass maps adders to slow ripple chains on sky130hd, so
# generic synthesis skips it and no adder cell map is used. The logic's
# counts are balanced trees in the RTL itself; the placer's arithmetic swaps
# and the hierarchical netlist of run F5 are off (design notes, logic flow
# 11).
export SYNTH_ARGS            = -noabc
export ADDER_MAP_FILE       :=
export SWAP_ARITH_OPERATORS  =
export OPENROAD_HIERARCHICAL = 0

# The kit's slowest cells at the slow view (0.58 to 1.65 ns at 0.2 ns slew
# and 5 fF in ss at 1.60 V, 100 C, against 0.10 to 0.40 ns for the inverting
# two- and three-input gates): OR2 to OR4 and their inverted-input forms,
# NOR4, MAJ3, XOR3, XNOR3, MUX4, and A2111O, O2111A and O41A.
export DONT_USE_CELLS = \
  sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* \
  sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
  sky130_fd_sc_hd__a2111o_* sky130_fd_sc_hd__a2111oi_* \
  sky130_fd_sc_hd__o2111a_* sky130_fd_sc_hd__o2111ai_* \
  sky130_fd_sc_hd__or2_* sky130_fd_sc_hd__or2b_* sky130_fd_sc_hd__or3_* \
  sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__mux4_* sky130_fd_sc_hd__o41a_*

# ------------------------------------------------------------------ corners
# The kit has no Liberty at the specification's slow corner (1.71 V, 125 C).
# Its slowest hot view, ss at 1.60 V and 100 C, stands for it with 110 mV
# less supply. ff at 1.95 V and -40 C lies beyond the fast corner's 1.89 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
# Pins on met3 at a 1 um margin sat too close to the core's power and left
# metal spacing faults that the router did not clear.
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.65

# ------------------------------------------------------------------- repair
# The clock tree's repair takes every failing endpoint towards 0.4 ns over,
# which the routed wires take back in part. The repair after global routing
# is skipped: it cost 9 CPU-minutes and gained 0.16 ns (design notes, logic
# flow 13).
export SETUP_SLACK_MARGIN      = 0.4
export HOLD_SLACK_MARGIN       = 0.10
export TNS_END_PERCENT         = 100
export SKIP_INCREMENTAL_REPAIR = 1

# ------------------------------------------------------------------ routing
# Global routing leaves met1 to the cells' pins (fastroute.tcl). Pin access
# is worked out once, before global routing, with one access point a pin at
# least (global_route.tcl), and detailed routing reuses it. The repair of
# antennas after detailed routing is skipped: it would route again with pin
# access for its diodes (design notes, logic flow 14).
export FASTROUTE_TCL                = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL         = $(FLOW_DIR)/global_route.tcl
export DETAILED_ROUTE_ARGS          = -or_seed 1 -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export OR_SEED = 1

# ------------------------------------------------------------------ reports
# per-corner slack and unclocked register pins, read by the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
