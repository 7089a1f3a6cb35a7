* kobring_ctrl in d_cosim: reset release and start-up with a flat fb_clk

* INPUTS
* fb_clk runs at the reference rate whatever the band, as a free-running divider would, so the
* search must climb to band 15, raise trim to 1023, set cal_fail and then lock there.
vcontrol control 0 dc 0
aref control ref_clk reference
.model reference d_osc cntl_array=[-1 1] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
afb control fb_clk feedback
.model feedback d_osc cntl_array=[-1 1] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=90
+ rise_delay=1e-12 fall_delay=1e-12

* rst_n rises at 30 ns, on a falling edge of ref_clk
vreset reset_analog 0 pwl(0 0 30n 0 30.01n 1)
vlow low_analog 0 dc 0
abridge [reset_analog low_analog] [rst_n low] bridge
.model bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12

* LOGIC
* d_cosim takes the vector MSB first: in_vec[24] is the first input and out_vec[31] the first output.
actrl [low low low low low low low low low low low low low low low low
+      low low low low low low fb_clk rst_n ref_clk]
+     [state2 state1 state0 timeout trim_limit cal_fail lol locked divsel1 divsel0
+      trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0
+      icp4 icp3 icp2 icp1 icp0 cp_en preset pd] logic
.model logic d_cosim simulation="./kobring_ctrl_cosim.so" delay=1e-12

.control
set num_threads=1
tran 1n 7u
eprvcd ref_clk rst_n fb_clk state2 state1 state0 timeout trim_limit cal_fail lol locked divsel1 divsel0
+ trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 band3 band2 band1 band0
+ icp4 icp3 icp2 icp1 icp0 cp_en preset pd > ctrl_cosim.vcd
quit
.endc
.end
