# spuhold_cal on the kit's stock OpenROAD flow
# SPUHOLD_ROOT is the project's root, given by flow/run.tcl.

export DESIGN_NAME = spuhold_cal
export DESIGN_NICKNAME = spuhold_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(SPUHOLD_ROOT)/rtl/spuhold_cal.sv
export SDC_FILE = $(SPUHOLD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Repair at the slow and fast Liberty corners, which bound the supply and temperature range. The
# hold margin covers the 5 % derate that the sign-off figures apply at the fast corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.3
