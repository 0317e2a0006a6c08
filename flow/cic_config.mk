export DESIGN_NAME     = cic_iq
export DESIGN_NICKNAME = cic_iq
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(FLOW_DIR)../logic/cic.sv $(FLOW_DIR)../logic/cic_iq.sv
export SDC_FILE           = $(FLOW_DIR)cic.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
# The same Liberty files as the modulator's logic (flow/config.mk).
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Small buffers and no insertion-delay balancing: the two clock domains meet only across half a
# cycle (the integrators launch on the rise, the combs capture on the fall), so matching the
# word clock's latency through the gate buys nothing and cost 12 more buffers at 6.4 MHz.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay

# FLOORPLAN
# About 5800 um2 of cells: a 120 um square die leaves the core about half full.
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 5.52 5.44 114.08 114.24
export PLACE_DENSITY = 0.5
export TNS_END_PERCENT = 100
