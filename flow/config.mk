# The logic top broadcoil_logic (cal_sar and the window's state logic) through the stock
# OpenROAD flow on sky130hd (see flow/run.sh).
export DESIGN_NAME     = broadcoil_logic
export DESIGN_NICKNAME = broadcoil_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BROADCOIL_ROOT)/rtl/cal_sar.sv $(BROADCOIL_ROOT)/rtl/window_ctl.sv \
                      $(BROADCOIL_ROOT)/rtl/broadcoil_logic.sv
export SDC_FILE      = $(BROADCOIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# About 250 cells with the window's logic and the recalibration counter (80 x 80 um failed
# detailed placement after clock-tree synthesis).
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 10 10 120 120
export PLACE_DENSITY = 0.5

# Repair at both corners the sign-off times. Slow: ss, -40 C, 1.44 V, the kit's nearest slow
# library below VCTL's low in the package (1.52 V: vBAT 1.62 V less 98 and 103 mV of droop at
# ss_cold and ss_hot, package runs); fast: ff, 100 C, 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
