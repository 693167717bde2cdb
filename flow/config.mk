# ORFS design configuration for the calibration logic, sky130hd
export DESIGN_NAME = ormsense_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(ORMSENSE_ROOT)/rtl/ormsense_cal.sv
export SDC_FILE      = $(ORMSENSE_ROOT)/flow/ormsense_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# repair against both ends of the macro's range, not the typical library alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
