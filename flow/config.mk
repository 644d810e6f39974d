# =============================================================================
# config.mk    the logic in the stock sky130hd flow
# =============================================================================
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------- design
export DESIGN_NAME     = hemmer_tap_logic
export DESIGN_NICKNAME = hemmer_tap_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/logic/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/hemmer_tap_logic.sdc

# ------------------------------------------------------------------- synthesis
# Generic synthesis skips abc and the adder map, since they build slow
# ripple chains on sky130hd.
export SYNTH_ARGS            = -noabc
export ADDER_MAP_FILE       :=
# no arithmetic swaps, flat netlist
export SWAP_ARITH_OPERATORS  =
export OPENROAD_HIERARCHICAL = 0

# the kit's slowest cells
export DONT_USE_CELLS = \
  sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* \
  sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_* \
  sky130_fd_sc_hd__a2111o_* sky130_fd_sc_hd__a2111oi_* \
  sky130_fd_sc_hd__o2111a_* sky130_fd_sc_hd__o2111ai_* \
  sky130_fd_sc_hd__or2_* sky130_fd_sc_hd__or2b_* sky130_fd_sc_hd__or3_* \
  sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__mux4_* sky130_fd_sc_hd__o41a_*

# --------------------------------------------------------------------- corners
# The kit has no Liberty at the slow corner of 1.71 V and 125 C, so its
# slowest hot view, ss at 1.60 V and 100 C, stands for it.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------- floorplan
# A core margin of 4 um, since pins on met3 at 1 um left spacing faults that
# the router did not clear.
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.65

# ------------------------------------------------------------------------ pins
# host port's address and read data side by side
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# ------------------------------------------------------------------ port buffers
# A buf_4 on every port, since the resizer's own choice, a clock delay cell
# of 0.5 ns at slow, sat on the deserialiser's 2 ns port paths.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# ---------------------------------------------------------------------- repair
# Repair aims 0.5 ns past every failing endpoint, since the routed wires
# take part of it back.
export SETUP_SLACK_MARGIN      = 0.5
export HOLD_SLACK_MARGIN       = 0.10
export TNS_END_PERCENT         = 100
# The repair after global routing runs on global routing's wires, since the
# routed wires took back up to 1.2 ns of the clock tree's margin at slow.
export SKIP_INCREMENTAL_REPAIR = 0

# ------------------------------------------------------------------ clock tree
# one thread
export PRE_CTS_TCL = $(FLOW_DIR)/clock_tree.tcl

# --------------------------------------------------------------------- routing
# met1 left to the pins
export FASTROUTE_TCL                = $(FLOW_DIR)/fastroute.tcl
# Pin access is worked out once, before global routing, and detailed routing
# reuses it.
export PRE_GLOBAL_ROUTE_TCL         = $(FLOW_DIR)/global_route.tcl
export DETAILED_ROUTE_ARGS          = -or_seed 1 -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export OR_SEED = 1

# Antennas are repaired after detailed routing, on the router's own wires,
# since global routing's estimate misses nets that the router closes through
# a higher layer. The hook works out pin access again for the new diodes.
export PRE_DETAIL_ROUTE_TCL         = $(FLOW_DIR)/detail_route.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 0
# one repair and one retry
export MAX_REPAIR_ANTENNAS_ITER_DRT = 2

# --------------------------------------------------------------------- reports
# slack, unclocked pins and area
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
# The flow's stage reports and its IR drop analysis are skipped, since
# nothing reads them and the reports cost about 7 s a stage, mostly power.
export SKIP_REPORT_METRICS   = 1
export PWR_NETS_VOLTAGES     =
export GND_NETS_VOLTAGES     =
