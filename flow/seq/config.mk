export DESIGN_NAME     = citram4_seq
export DESIGN_NICKNAME = citram4_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/citram4_seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/seq/constraint.sdc
export SEQ_SDC_FILE  = $(SEQ_ROOT)/flow/seq/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# CORNERS
# Slow is the kit's closest library to the macro's slow corner (1.62 V, -40 C)
# and fast the closest to its fast corner (1.98 V, 85 C).
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# TIMING REPAIR
# The tree is repaired in our own hook, so that the SDC (with its derate)
# is read again once the clock is propagated.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/seq/post_cts.tcl

export NUM_CORES = 2
