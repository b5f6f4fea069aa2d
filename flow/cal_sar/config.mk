export DESIGN_NAME = cal_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/cal_sar.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# corners
# ss 100 C 1.60 V and ff -40 C 1.95 V bracket the channel's 1.6 to 2.0 V and 0 to 70 C.
# The kit has no ff view at 2.0 V.
export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
