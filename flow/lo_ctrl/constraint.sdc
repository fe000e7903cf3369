current_design lo_ctrl

# CLOCKS
# ref_clk, pre_clk and div_clk are asynchronous to each other. Every crossing in lo_ctrl goes
# through a synchroniser, a Gray count or a handshake whose data is held, so the crossings below
# get a bound on their delay instead of a timing check.
set ref_period 31.25

# The divider is rated to 460 MHz (the vco bench reaches 457.5 MHz at fast), and the shortest
# divider period is nine oscillator cycles at that rate.
set div_period 19.56

# The prescaler's shortest output period is two oscillator cycles at 460 MHz.
set pre_period 4.34

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name pre_clk -period $pre_period [get_ports pre_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# CROSSINGS
# The bound is the shorter period of the pair, so a Gray count or a held bus settles before the
# receiving side can act on it.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay $pre_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks pre_clk]
set_max_delay $pre_period -ignore_clock_latency -from [get_clocks pre_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks pre_clk]
set_false_path -hold -from [get_clocks pre_clk] -to [get_clocks ref_clk]

# ASYNCHRONOUS INPUTS
# vlow, vhigh and amp_ok enter two-flop synchronisers, and rst_n only clears the reset
# synchronisers. The input delay only gives the paths a launching clock, and the bound replaces
# their check.
set asynchronous_inputs [get_ports {vlow vhigh amp_ok rst_n}]
set_input_delay -clock ref_clk 0.0 $asynchronous_inputs
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# REGISTER INTERFACE AND CONTROL OUTPUTS
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*] tx_data}]
set_input_delay -clock ref_clk -max 10.0 $register_inputs
set_input_delay -clock ref_clk -min 0.0 $register_inputs

set control_outputs [get_ports {reg_rdata[*] en cal band[*] icp[*] tail[*] force_lo force_mid
  force_hi c1_hold c1_pre vwin_en locked cal_fail tx_strobe tx_valid}]
set_output_delay -clock ref_clk -max 10.0 $control_outputs
set_output_delay -clock ref_clk -min 0.0 $control_outputs

# MODULATOR OUTPUTS INTO THE COUNTER
# The counter samples p and s at the pre_out edge that raises div_out, and the next reload comes
# one shortest divider period after that edge. Counted from div_out rising, p and s must be stable
# from 0.2 ns to the next reload less the counter's pre_out to div_out delay and its setup time.
# pre_out to div_out is below 1.08 ns, the divider bench's clk to div_out at slow and -20 C
# (1.074 ns, prescaler's delay included). The setup time is below one shortest pre_out period
# (4.35 ns), because the counter's own count-down reaches the same load gate within one pre_out
# cycle at 460 MHz.
set pre_to_div 1.08
set counter_setup 4.35
set counter_inputs [get_ports {p[*] s}]
set_output_delay -clock div_clk -max [expr {$pre_to_div + $counter_setup}] $counter_inputs
set_output_delay -clock div_clk -min -0.2 $counter_inputs
