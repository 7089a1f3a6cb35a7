Bias settling after pd falls, with the charge pump as its load
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_cp.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES AND CONTROLS
vsupply vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vhigh high 0 {vdd}
vctrl vctrl 0 {vdd/2}

* BIAS AND PUMP
xbias pd nbias pbias icpref vdd 0 kobring_bias
xcp 0 high 0 high high 0 high 0 0 high vctrl icpref vdd 0 kobring_cp

* STEP GRID
* Breakpoints every 20 ps from 1 ns before pd falls to 30 ns after it hold the step at 10 ps while the logic
* switches. Without them a 100 ps step stalls on the kit's gate-current model.
vgrid grid 0 pulse(0 1 19n 20p 20p 20p 80p 388)
rgrid grid 0 1k

.options method=trap reltol=1e-4

.control
* Start from zero in power-down. The power-down operating point has nodes held only by leakage, and at ss and
* -40 C its Newton iteration ends in NaN.
tran 0.2n 880n 0 100p uic

* FINAL VALUES
* The last sample stands for the final value, so the run goes on for three 120 ns time constants past the
* 500 ns limit, and the last 100 ns must move by under a quarter of the 2 mV tolerance.
meas tran nbias_end find v(nbias) at=880n
meas tran pbias_end find v(pbias) at=880n
meas tran icpref_end find v(icpref) at=880n
meas tran nbias_high max v(nbias) from=780n to=880n
meas tran nbias_low min v(nbias) from=780n to=880n
meas tran pbias_high max v(pbias) from=780n to=880n
meas tran pbias_low min v(pbias) from=780n to=880n
meas tran icpref_high max v(icpref) from=780n to=880n
meas tran icpref_low min v(icpref) from=780n to=880n
let nbias_tail = nbias_high - nbias_low
let pbias_tail = pbias_high - pbias_low
let icpref_tail = icpref_high - icpref_low
compose tails values $&nbias_tail $&pbias_tail $&icpref_tail
let tail_mv = 1e3 * vecmax(tails)
print tail_mv

* LAST EXIT FROM 2 MV
let nbias_gap = abs(v(nbias) - nbias_end)
let pbias_gap = abs(v(pbias) - pbias_end)
let icpref_gap = abs(v(icpref) - icpref_end)
meas tran nbias_last when nbias_gap=2m cross=last from=20n
meas tran pbias_last when pbias_gap=2m cross=last from=20n
meas tran icpref_last when icpref_gap=2m cross=last from=20n
compose last_exit values $&nbias_last $&pbias_last $&icpref_last
let settle_ns = 1e9 * (vecmax(last_exit) - 20n)

if tail_mv > 0.5
  echo "Error: a bias node moves by more than 0.5 mV in the last 100 ns, so the run has not settled"
else
  print settle_ns
end
.endc

.end
