# broadcoil_logic: cal_sar on the 1 MHz clock CLK; the window's state logic on EPG, the edge
# pulse of zcd_s (an edge every 500 ns at 1 MHz; constrained here at 100 ns, a fifth of that).
current_design broadcoil_logic

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

set epg_period 100.0
create_clock -name epg -period $epg_period [get_ports EPG]
set_clock_uncertainty 0.25 [get_clocks epg]

# The two clocks are unrelated: DONE crosses into the EPG domain through window_ctl's reset
# synchroniser only.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks epg]

# cal_sar: CMP comes from the comparators, which settle within the clock period; EN is
# asynchronous (it clears the reset synchroniser at once) and is given the same budget for its
# release.
set_input_delay  [expr $clk_period * 0.2] -clock clk [get_ports {CMP[*] EN}]
# TF, the window's calibration ramp: rises when the ramp crosses, late in the CLK period, and
# falls a few gates after the rising edge that reads it (the ramp's reset), hence 1 ns of hold
# budget.
set_input_delay -max [expr $clk_period * 0.2] -clock clk [get_ports TF]
set_input_delay -min 1.0 -clock clk [get_ports TF]

# window_ctl. ZS0 settles before the EPG edge that samples it by the edge pulse's delay, whose
# stages run on VCTL beside the logic, so each timing corner takes the least margin measured
# at its analog corners (system bench): fast 1.65 ns (ff_hot), slow 3.19 ns (ss_cold; 3.37 at
# ss_hot). The flow's own repair, which times both corners at once, takes 1.65 ns. P8B
# changes long before an edge, or rises after the EPG edge that resets the period ramps:
# 1.02 ns after it at ff_hot, the fastest corner (window bench), hence 1.0 ns of hold budget;
# it is given ZS0's setup budget.
if {[info exists ::env(ZS0_SETUP_NS)]} {
    set zs0_setup $::env(ZS0_SETUP_NS)
} else {
    set zs0_setup 1.65
}
set_input_delay -max [expr $epg_period - $zs0_setup] -clock epg [get_ports {ZS0 P8B}]
set_input_delay -min 0.5 -clock epg [get_ports ZS0]
set_input_delay -min 1.0 -clock epg [get_ports P8B]
# TMO falls about 1 ns after the rising-edge pulse that resets the ramps; TEND falls a few ns
# after the armed side has cleared, hundreds of ns before the next edge.
set_input_delay -max [expr $epg_period * 0.5] -clock epg [get_ports {TMO TEND}]
set_input_delay -min 0.5 -clock epg [get_ports {TMO TEND}]
# N1 is a strap, static while the receiver runs.
set_false_path -from [get_ports N1]

set_output_delay [expr $clk_period * 0.2] -clock clk [get_ports {T_S[*] T_A[*] T_B[*] T_W[*] CAL DONE}]
set_output_delay [expr $epg_period * 0.2] -clock epg [get_ports {ARM_A ARM_B HD}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.01 [all_outputs]
