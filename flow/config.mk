# wakdet_cal flow settings, sky130hd

WAKDET_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WAKDET_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = wakdet_cal
export DESIGN_NICKNAME = wakdet_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(WAKDET_ROOT)/rtl/wakdet_cal.sv
export SDC_FILE = $(WAKDET_ROOT)/flow/wakdet_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ORFS scrapes the period from the SDC and hands it to ABC as picoseconds,
# which would read 100 ns as 100 ps. Give ABC the period itself.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Repair at both corners. Cold is the slower end at 1.60 V, and it matches
# the channel's slow and cold corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WAKDET_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(WAKDET_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan for about 260 cells at 40% use
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.70 89.76
export PLACE_DENSITY = 0.5

# Repair after the tree in POST_CTS_TCL instead, once the SDC has measured the
# tree. The stage erases SDC_FILE, so the path travels as WAKDET_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WAKDET_ROOT)/flow/post_cts.tcl
export WAKDET_SDC = $(SDC_FILE)

# one thread
export NUM_CORES = 1
