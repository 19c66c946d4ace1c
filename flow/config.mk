# OpenROAD-flow-scripts configuration for fcount on sky130hd.
# flow/run.sh passes it as DESIGN_CONFIG, from the project's root, with
# WORK_HOME under build/flow.

FCOUNT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FCOUNT_ROOT := $(abspath $(FCOUNT_FLOW)/..)
FCOUNT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fcount
export DESIGN_NICKNAME = fcount
export PLATFORM = sky130hd

# SYNTHESIS
# flow/run.sh passes a copy taken at the start of its run.
FCOUNT_RTL ?= $(FCOUNT_ROOT)/rtl/fcount.sv
export VERILOG_FILES = $(FCOUNT_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FCOUNT_FLOW)/fcount.sdc
# The flow reads the first -period of the SDC (ns here) as picoseconds.
# Give abc the div_clk period in ps.
export ABC_CLOCK_PERIOD_IN_PS = 5000
# The platform maps adders to chains of ha and fa cells, whose 16-bit ripple
# missed div_clk by 1.3 ns at the slow corner (run "adder map" in
# doc/notes/flow.md). Without the map the incrementer's carry is a prefix of
# AND gates, which meets it.
export ADDER_MAP_FILE :=

# CORNERS
# Slow: ss, 100 C, 1.60 V. Fast: ff, -40 C, 1.95 V. Both lie outside the
# macro's own corners (ss at 1.71 V, ff at 1.89 V).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FCOUNT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FCOUNT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# REPAIR
# Port budgets follow the clock tree, so the SDC is read again once the tree
# is built (flow/post_cts.tcl), and timing is repaired there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FCOUNT_FLOW)/post_cts.tcl
export FCOUNT_SDC = $(FCOUNT_FLOW)/fcount.sdc
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
