Loop filter preset from 0 V to vmid, with the window comparator on vctrl
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_lf.sp
.include spice/kobring_wcomp.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES AND CONTROLS
* preset rises with a sharp edge, as at power-up
vsupply vdd 0 {vdd}
vpd pd 0 0
vpreset preset 0 pwl(0 0 20n 0 20.02n {vdd})

* BIAS, FILTER AND WINDOW
xbias pd nbias pbias icpref vdd 0 kobring_bias
xlf vctrl preset vmid vdd 0 kobring_lf
xwcomp vctrl nbias vmid winhi winlo vdd 0 kobring_wcomp
cwinhi winhi 0 1f
cwinlo winlo 0 1f
.ic v(vctrl)=0 v(xlf.vc1)=0

* STEP GRID
* Breakpoints every 20 ps from 1 ns before the preset edge to 30 ns after it hold the step at 10 ps while the
* preset switch turns on. Without them a 100 ps step stalled 3.6 ns after the edge.
vgrid grid 0 pulse(0 1 19n 20p 20p 20p 80p 388)
rgrid grid 0 1k

.options method=trap reltol=1e-4

.control
tran 0.2n 880n 0 100p

* FINAL VALUE
* The last sample stands for the final value, so the run goes on for three 120 ns time constants past the
* 500 ns limit, and the last 100 ns must move by under a quarter of the 2 mV tolerance.
meas tran vctrl_end find v(vctrl) at=880n
meas tran vmid_end find v(vmid) at=880n
meas tran vctrl_high max v(vctrl) from=780n to=880n
meas tran vctrl_low min v(vctrl) from=780n to=880n
let tail_mv = 1e3 * (vctrl_high - vctrl_low)
print tail_mv

* LAST EXIT FROM 2 MV
let vctrl_gap = abs(v(vctrl) - vctrl_end)
meas tran vctrl_last when vctrl_gap=2m cross=last from=20n
let settle_ns = 1e9 * (vctrl_last - 20n)

if tail_mv > 0.5
  echo "Error: vctrl moves by more than 0.5 mV in the last 100 ns, so the run has not settled"
else
  print settle_ns
end
.endc

.end
