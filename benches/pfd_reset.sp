PFD reset pulse, inputs in phase, vctrl at vdd/2
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_pfd.sp
.include spice/kobring_cp.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vset vctrl 0 {0.5*vdd}

* CLOCKS
* Both inputs see 20 ps edges through 100 ohm at 250 MHz. The first edge starts from the operating point, so
* the pulse is read on the second.
vrefsrc refsrc 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
vfbsrc fbsrc 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
rref refsrc ref 100
rfb fbsrc fb 100

* PFD AND PUMP
xpfd ref fb up upb dn dnb vdd 0 kobring_pfd
xbias 0 nbias pbias icpref vdd 0 kobring_bias
xcp up upb dn dnb high 0 high 0 0 high vctrl icpref vdd 0 kobring_cp

* WIRE LOADS
* the four nets from the PFD to the pump's switches
cwup up 0 {cwire}
cwupb upb 0 {cwire}
cwdn dn 0 {cwire}
cwdnb dnb 0 {cwire}

* STEP GRID
* Breakpoints every 4 ps around each clock edge hold the step near 1 ps where the PFD and pump switch, and
* let it grow to 20 ps between. Each source sits on a node of its own.
vgrid1 grid1 0 pulse(0 1 0.29n 4p 4p 4p 16p 11)
vgrid2 grid2 0 pulse(0 1 2.29n 4p 4p 4p 16p 8)
vgrid3 grid3 0 pulse(0 1 4.29n 4p 4p 4p 16p 11)
rgrid1 grid1 0 1k
rgrid2 grid2 0 1k
rgrid3 grid3 0 1k

.options method=trap
.tran 1p 4.5n 0 20p

* RESET PULSE
* up and dn both above vdd/2 on the second reference edge
.meas tran up_rise when v(up)={vdd/2} rise=1 td=4n
.meas tran dn_rise when v(dn)={vdd/2} rise=1 td=4n
.meas tran up_fall when v(up)={vdd/2} fall=1 td=4n
.meas tran dn_fall when v(dn)={vdd/2} fall=1 td=4n
.meas tran pulse_ps param='(min(up_fall,dn_fall)-max(up_rise,dn_rise))*1e12'

.end
