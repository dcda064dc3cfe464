# Calibration logic on sky130hd
export DESIGN_NAME = calibration
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/calibration.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# library corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Final timing extracts with the kit's max rules at the slow corner and its min
# rules at the fast one, where the flow itself has a single nominal set.
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# repair margins
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

export OR_SEED   = 1
export NUM_CORES = 1
