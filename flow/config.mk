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

# Yosys's own abc pass maps adders to slow ripple chains on sky130hd, so
# synthesis skips it. Adders stay prefix trees the placer may swap, rather
# than the platform's full-adder cells.
export SYNTH_ARGS            = -noabc
export ADDER_MAP_FILE       :=
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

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
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------- repair
# Setup repair takes the worst tenth of the failing endpoints, since the
# phase loop's paths at the slow corner do not close by repair.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 10

# ------------------------------------------------------------------ routing
export OR_SEED = 1

# ------------------------------------------------------------------ reports
# per-corner slack and unclocked pins, read by the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
