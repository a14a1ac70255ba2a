export DESIGN_NAME = window
export PLATFORM    = sky130hd

export VERILOG_FILES = $(WINDOW_ROOT)/rtl/window.sv
export SDC_FILE      = $(WINDOW_ROOT)/flow/window/window.sdc
export SYNTH_HDL_FRONTEND = slang

# SIGN-OFF CORNERS
export LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS   = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed square keeps two met4 and two met5 stripes of the stock grid over some 40 cells.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
