# cal_sar: 1 MHz clock from the bench, 50 % duty.
current_design cal_sar

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# CMP comes from the comparators, which settle within the clock period; EN is asynchronous
# (it clears the reset synchroniser at once) and is given the same budget for its release.
set_input_delay  [expr $clk_period * 0.2] -clock clk [get_ports {CMP[*] EN}]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.01 [all_outputs]
