* Behavioural divide-by-two: a toggle flip-flop on the rising differential clock, CML output levels.
.subckt kobring_div2 ckp ckn outp outn nbias vdd vss
bclock clock vss v = {vdd} * 0.5 * (1 + tanh(40 * (v(ckp) - v(ckn))))
aclock [clock] [dclock] bridge_in
atoggle toggled dclock zero zero q qb flop
aloop qb toggled buffer
aout [q qb] [outp outn] bridge_out
azero zero low
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge (out_low={vdd - 0.3} out_high={vdd} out_undef={vdd - 0.15} t_rise=15e-12 t_fall=15e-12)
.model flop d_dff (clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model buffer d_buffer (rise_delay=1e-12 fall_delay=1e-12)
.model low d_pulldown
.ends kobring_div2
