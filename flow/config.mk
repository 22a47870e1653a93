export DESIGN_NAME = sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SAR_ROOT)/rtl/sar.sv
export SDC_FILE      = $(SAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA  = 0 0 75 75
export CORE_AREA = 10 10 65 65
export PLACE_DENSITY = 0.5
