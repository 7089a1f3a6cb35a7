# CLOCKS
set ref_period 4000    ;# ps and fF throughout, the units of the ASAP7 Liberty
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Fastest feedback clock is band 15 at its high edge (6.1 GHz) over 16, so 2500 ps covers it.
set fb_period 2500
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT DRIVE AND LOAD
set data_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set async_inputs [get_ports {rst_n win_hi win_lo}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $data_inputs $async_inputs]
set_load 4 [all_outputs]

# REGISTER BUS AND ANALOG CONTROLS
set_input_delay -max [expr 0.25 * $ref_period] -clock ref_clk $data_inputs
set_input_delay -min [expr 0.02 * $ref_period] -clock ref_clk $data_inputs
set_output_delay -max [expr 0.25 * $ref_period] -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n, win_hi and win_lo land on two-flop synchronisers, so only their wire delay is bounded.
set_input_delay 0 -clock ref_clk $async_inputs
set_max_delay -ignore_clock_latency [expr 0.5 * $ref_period] -from $async_inputs
set_false_path -hold -from $async_inputs

# GRAY COUNT CROSSING
# Bound the skew between Gray bits to one fb_clk period so a sample reads at most one code off.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
