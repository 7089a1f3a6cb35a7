* Behavioural counter: XSPICE divider by the deck parameter count_ratio (8, 9 or 10).
.subckt kobring_count clk divsel1 divsel0 fb_clk vdd vss
aclock [clk] [dclk] bridge_in
adivide dclk dout divider
aout [dout] [fb_clk] bridge_out
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model divider d_fdiv (div_factor={count_ratio} high_cycles={floor(count_ratio / 2)} i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15e-12 t_fall=15e-12)
.ends kobring_count
