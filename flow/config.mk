# sdm_logic through OpenROAD-flow-scripts' stock flow, platform sky130hd.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.py runs it with its own WORK_HOME
# and passes PRE_FLOORPLAN_TCL (the generator's dont_touch list, written by run.py).
export DESIGN_NAME     = sdm_logic
export DESIGN_NICKNAME = sdm_logic
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(FLOW_DIR)../logic/sdm_logic.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty corners, both repaired and timed. The specification's corners are
# 1.7..1.9 V, -40..85 C; the kit's files that bound them: ss at 1.60 V, 100 C (its delay line is
# 2 % slower than at ss_n40C_1v60: no temperature inversion here) and ff at 1.95 V, -40 C.
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 30 cells (~500 um2): a 60 um square die holds the 16 pins and two met4/met5 straps.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# The generator's phase outputs drive the switch arrays directly: no port buffers (a buffer
# after an inv_4 driver would move the phase edges the gaps are made of).
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT   = 100
