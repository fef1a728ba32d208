# cal_sar through the stock OpenROAD flow on sky130hd (see flow/run.sh).
export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BROADCOIL_ROOT)/rtl/cal_sar.sv
export SDC_FILE      = $(BROADCOIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# About 60 cells: a small die that still holds the power grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Repair at both corners the sign-off times.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
