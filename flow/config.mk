COQUILL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
COQUILL_KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = coquill_seq
export DESIGN_NICKNAME = coquill_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(COQUILL_ROOT)/rtl/coquill_seq.sv
export SDC_FILE = $(COQUILL_ROOT)/flow/constraint.sdc

# SYNTHESIS
# FSM extraction stays off, as in scripts/synth_seq.tcl, because each switch
# control is a state bit or a gate of bits that never change together. The
# period for ABC is given in ps, because the flow would read the SDC's 2000 ns
# as 2000 ps.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -nofsm
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 2000000

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CORNERS
# The flow repairs at the slow and the fast corner, and scripts/flow_seq.py
# times each alone with the same Liberty. Of the kit's hd views, ss at 100 C
# and 1.60 V and ff at -40 C and 1.95 V lie nearest the edges of the operating
# range (1.62 to 1.98 V, -40 to 125 C). The kit has none at 125 C or at
# 1.98 V. The typical corner adds no repair of its own and is there for
# the power figure of the final report. The hold margin covers the gap
# between the flow's session of three corners and each corner timed alone.
export CORNERS = typ slow fast
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(COQUILL_KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(COQUILL_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# The port budgets count from the built tree, so the SDC is read again before
# the repair. The flow has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COQUILL_ROOT)/flow/post_cts.tcl
export COQUILL_SDC = $(SDC_FILE)

# KIT CELLS OF THE RTL
export POST_PDN_TCL = $(COQUILL_ROOT)/flow/keep.tcl

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(COQUILL_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(COQUILL_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(COQUILL_ROOT)/flow/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(COQUILL_ROOT)/flow/padding.tcl
