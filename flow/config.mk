# -----------------------------------------------------------------------------
# config.mk  ORFS configuration of the rdctl controller
# -----------------------------------------------------------------------------

export DESIGN_NAME     = rdctl
export DESIGN_NICKNAME = rdctl
export PLATFORM        = sky130hd

FLOW_DIR   := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# =============================================================================
# Sources
# =============================================================================

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/rdctl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# =============================================================================
# Corners
# =============================================================================
# The stock flow repairs only the corners it is given: the slowest kit
# Liberty of the macro's range, and the fast one at which the input hold
# paths are shortest against the clock tree.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ABC maps against the typical Liberty, so its target is cut to what the
# slow corner needs.
export ABC_CLOCK_PERIOD_IN_PS = 1100

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.15

# =============================================================================
# Floorplan
# =============================================================================

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# =============================================================================
# Cells and ports
# =============================================================================
# The set flip-flops take 1.39 ns from clock to output at ss_n40C_1v60 with
# the row path's load, against 0.83 ns for dfrtp_1, so SEL0 is built from a
# reset flip-flop and an inverter. The mux2 cells take 0.73 to 0.85 ns from
# select to output there, so the load enables are mapped to AND-OR gates.
# Outputs are left unbuffered because a port buffer adds about 0.3 ns to the
# 1.6 ns bound.

export DONT_USE_CELLS    = sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
                           sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
                           sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 \
                           sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 sky130_fd_sc_hd__mux2_8
export BUFFER_PORTS_ARGS = -inputs

# Each output port gets a flip-flop of its own before the repair (ports.tcl).
export PRE_RESIZE_TCL = $(FLOW_DIR)/ports.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
