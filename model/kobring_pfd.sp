* Behavioural tri-state PFD: XSPICE flip-flops and an AND whose delay sets the reset pulse.
.subckt kobring_pfd ref fb up upb dn dnb vdd vss
aref [ref fb] [dref dfb] bridge_in
aup one dref zero reset_up up_d upq flop
adn one dfb zero reset_dn dn_d dnq flop
aand [up_d dn_d] reset and_reset
areset_up reset reset_up buffer
areset_dn reset reset_dn buffer
ainv_up up_d upb_d inverter
ainv_dn dn_d dnb_d inverter
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] bridge_out
aone one high
azero zero low
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.model flop d_dff (clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model and_reset d_and (rise_delay={pfd_reset_delay} fall_delay=1e-12)
.model buffer d_buffer (rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model high d_pullup
.model low d_pulldown
.ends kobring_pfd
