FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
HERON_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = heron_seq
export DESIGN_NICKNAME = heron_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(HERON_ROOT)/rtl/heron_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The flow clears SDC_FILE before the clock tree step, so the tree-aware
# reread in post_cts.tcl takes the path from a variable of its own.
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export HERON_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The slow and fast views are the ones sign-off times against, so repair
# works on both ends instead of the platform's typical view alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Extraction rules of the final timing, maximum RC at the slow corner and
# minimum at the fast one
export HERON_SLOW_RCX = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export HERON_FAST_RCX = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# Hold is repaired with margin because sign-off loads one corner at a time
# and sees slightly different clock latencies than this two-corner session.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# RUN
export NUM_CORES = 2
