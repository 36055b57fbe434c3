# ---------------------------------------------------------------------------
# config.mk                      ORFS configuration of the sequencer
# ---------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = opastim_seq
export DESIGN_NICKNAME = opastim_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/opastim_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/opastim_seq.sdc

# Floorplan
export DIE_AREA   = 0 0 60 60
export CORE_AREA  = 5.52 5.44 54.28 54.4

# Corners
# The stock flow repairs only the corners it is given. Both views are the
# cold ones, because at 1.6 V the cells are slower at -40 C than at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
# Repair runs after the tree with the SDC read again (post_cts.tcl), so
# port delays are timed with the clock propagated.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export OPASTIM_SDC            = $(SDC_FILE)
