Ring supply current after the IP's full power-down, with the ring's nodes held
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_boot.sp
.include spice/kobring_ring.sp
.include spice/kobring_trim.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES AND CONTROLS
* The operating point is the full power-down, and pd falls at 20 ns. vring is held at a running ring's
* level and every ring node at the same level by a source of its own, where no stage device conducts from vring, so the current into
* vring is that of the fixed source, the V-to-I and the trim DAC at mid-code. vctrl carries the loop
* filter's 1 pF.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vctl vctrl 0 {vdd/2}
vring vring 0 {0.62*vdd}
vnodes nodes 0 {0.62*vdd}

* STEP GRID
* Breakpoints every 20 ps from 1 ns before pd falls to 30 ns after it hold the step while the logic switches,
* as on the bias settling deck
vgrid grid 0 pulse(0 1 19n 20p 20p 20p 80p 388)
rgrid grid 0 1k

* BIAS, TIMER, RING SOURCES AND TRIM
xbias pd nbias pbias icp_ref vdd 0 kobring_bias
nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4
xboot pd byp bypb vdd 0 kobring_boot
xring vctrl pd nbias byp bypb vring nodes nodes nodes nodes nodes nodes nodes nodes vdd 0 kobring_ring
xtrim 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high high high high high high high high high high high high high high high high
+ 0 0 0 0 0 vring nbias byp bypb vdd 0 kobring_trim
cwvctrl vctrl 0 {cwire}
cwnbias nbias 0 {cwire}
cwpbias pbias 0 {cwire}
cwicpref icp_ref 0 {cwire}

.options method=gear rshunt=1e9

.control
tran 1n 4u 0 1n

* AT THE BAND SEARCH AND AFTER THE BYPASS
* The band search counts from 0.5 us after pd falls. Once the bypass opens, gate leakage through the
* filter resistors moves the current with their 1.6 us time constant.
let isupply = i(vring)
meas tran t_open when v(byp)={vdd/2} fall=1
meas tran i_search find isupply at=520n
meas tran i_open find isupply when v(byp)={vdd/2} fall=1
meas tran i_end find isupply at=4u
let search_pct = 100 * (i_search / i_open - 1)
let drift_pct = 100 * (i_end / i_open - 1)
print search_pct drift_pct
.endc

.end
