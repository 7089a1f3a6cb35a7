Bias settling after pd falls, with every block of the IP that takes nbias, pbias or icp_ref
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_cp.sp
.include spice/kobring_boot.sp
.include spice/kobring_div2.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES AND CONTROLS
* The supplies rise over the first 10 ns. With every load in place a supply stepped at zero time stalled
* the start at ss and 125 C, and a 2 ns rise stalled it at -40 C (time step too small, node xbias.pdb).
vsupply vdd 0 pwl(0 0 10n {vdd})
vpd pd 0 pwl(0 0 10n {vdd} 20n {vdd} 20.1n 0)
vhigh high 0 pwl(0 0 10n {vdd})
vctrl vctrl 0 pwl(0 0 10n {vdd/2})

* BIAS AND PUMP
xbias pd nbias pbias icp_ref vdd 0 kobring_bias
xcp 0 high 0 high high 0 high 0 0 high vctrl icp_ref vdd 0 kobring_cp

* LOADS ON NBIAS
* pbias has no load outside the bias block. The timer and DIV2 are the blocks' own subcircuits. DIV2's clocks are held, so its tails draw their
* current without the clock kicks.
xboot pd byp bypb vdd 0 kobring_boot
xdiv2 high 0 div2p div2n nbias vdd 0 kobring_div2

* WINDOW COMPARATOR INPUTS
* Copied from the comparators: the ladder, the tail bias and both input pairs on their diodes. Their
* cross-coupled loads and output inverters are left out, because with them the deck stalled as nbias rose
* at tt and -40 C (time step too small 0.3 ns after pd fell), and they take nothing from nbias.
rwl1 vdd wvhi {1.4k*rscale}
rwl2 wvhi wvmid {600*rscale}
rwl3 wvmid wvlo {600*rscale}
rwl4 wvlo 0 {1.4k*rscale}
nwpb1 wpcomp nbias 0 0 nmos_lvt l=40n nfin=1
nwpb2 wpcomp wpcomp vdd vdd pmos_lvt l=40n nfin=1
nwht whs nbias 0 0 nmos_lvt l=40n nfin=1
nwhi1 wha vctrl whs 0 nmos_lvt l=40n nfin=4
nwhi2 whb wvhi whs 0 nmos_lvt l=40n nfin=4
nwhd1 wha wha vdd vdd pmos_lvt l=40n nfin=4
nwhd2 whb whb vdd vdd pmos_lvt l=40n nfin=4
nwlt wls wpcomp vdd vdd pmos_lvt l=40n nfin=1
nwli1 wla vctrl wls vdd pmos_lvt l=40n nfin=4
nwli2 wlb wvlo wls vdd pmos_lvt l=40n nfin=4
nwld1 wla wla 0 0 nmos_lvt l=40n nfin=4
nwld2 wlb wlb 0 0 nmos_lvt l=40n nfin=4

* RING REFERENCE LEGS
* The running ring would need a picosecond step, so its fixed source reference is copied from the ring:
* both legs on nbias with their diodes, the gate filter and its bypass. Nothing else in the ring takes nbias.
nrref_0 rpref nbias 0 0 nmos_lvt l=40n nfin=4
nrref_1 rpref nbias 0 0 nmos_lvt l=40n nfin=4
nrdio_0 rpref rpref vdd vdd pmos_lvt l=40n nfin=4
nrdio_1 rpref rpref vdd vdd pmos_lvt l=40n nfin=4
nrfref_0 rpfast nbias 0 0 nmos_lvt l=40n nfin=4
nrfref_1 rpfast nbias 0 0 nmos_lvt l=40n nfin=4
nrfdio_0 rpfast rpfast vdd vdd pmos_lvt l=40n nfin=4
nrfdio_1 rpfast rpfast vdd vdd pmos_lvt l=40n nfin=4
rrpfilt rpref rpfilt {160e3*rscale}
crpfilt rpfilt vdd {10e-12*cscale}
nrbypn rpref byp rpfilt 0 nmos_lvt l=20n nfin=8
nrbypp rpref bypb rpfilt vdd pmos_lvt l=20n nfin=8

* TRIM DAC REFERENCE
* The whole DAC tripled the deck's CPU for the same settling time (103 against 34 s at tt and 125 C), so
* its reference, sleep sense, gate filter and bypass are copied from the DAC. Its 149 cell devices on the filtered gate are lumped into one
* of the same 4604 fins at l=200n, drained to vss, and the output switch is left out.
ntref_0 tvgd nbias 0 0 nmos_lvt l=40n nfin=2
ntref_1 tvgd nbias 0 0 nmos_lvt l=40n nfin=2
ntref_2 tvgd nbias 0 0 nmos_lvt l=40n nfin=2
ntref_3 tvgd nbias 0 0 nmos_lvt l=40n nfin=2
ntdio_0 tvgd tvgd vdd vdd pmos_lvt l=200n nfin=36
ntdio_1 tvgd tvgd vdd vdd pmos_lvt l=200n nfin=36
ntdio_2 tvgd tvgd vdd vdd pmos_lvt l=200n nfin=36
ntdio_3 tvgd tvgd vdd vdd pmos_lvt l=200n nfin=36
rtfilt tvgd tvg {160e3*rscale}
ctfilt tvg vdd {10e-12*cscale}
ntsense tsleep nbias 0 0 nmos_lvt l=20n nfin=4
ntsenp tsleep 0 vdd vdd pmos_rvt l=200n nfin=1
ntwaken twake tsleep 0 0 nmos_lvt l=20n nfin=1
ntwakep twake tsleep vdd vdd pmos_lvt l=20n nfin=1
nthold tvgd twake vdd vdd pmos_lvt l=20n nfin=4
ntbypn tvgd byp tvg 0 nmos_lvt l=20n nfin=8
ntbypp tvgd bypb tvg vdd pmos_lvt l=20n nfin=8
ntcells 0 tvg vdd vdd pmos_lvt l=200n nfin=4604

* WIRE LOADS
cwnbias nbias 0 {cwire}
cwpbias pbias 0 {cwire}
cwicpref icp_ref 0 {cwire}
cwbyp byp 0 {cwire}
cwbypb bypb 0 {cwire}
cwrpref rpref 0 {cwire}
cwwpcomp wpcomp 0 {cwire}
cwwhs whs 0 {cwire}
cwwls wls 0 {cwire}
cwrpfast rpfast 0 {cwire}
cwtvgd tvgd 0 {cwire}
cwtvg tvg 0 {cwire}
cwtsleep tsleep 0 {cwire}
cwtwake twake 0 {cwire}

* STEP GRID
* Breakpoints every 20 ps from the start to 30 ns after pd falls hold the step at 10 ps while the supplies
* rise and the logic switches. Without them a 100 ps step stalls on the kit's gate-current model.
vgrid grid 0 pulse(0 1 0 20p 20p 20p 80p 625)
rgrid grid 0 1k

* Gear, because with trap the step still collapsed at node xbias.pdb as pd fell at ff and -40 C with R and C
* at 1.2.
.options method=gear reltol=1e-4

.control
* Start from zero in power-down. The power-down operating point has nodes held only by leakage, and at ss and
* -40 C its Newton iteration ends in NaN.
tran 0.2n 880n 0 100p uic

* FINAL VALUES
* The last sample stands for the final value, so the run goes on for three 120 ns time constants past the
* 500 ns limit, and the last 100 ns must move by under a quarter of the 2 mV tolerance.
meas tran nbias_end find v(nbias) at=880n
meas tran pbias_end find v(pbias) at=880n
meas tran icpref_end find v(icp_ref) at=880n
meas tran nbias_high max v(nbias) from=780n to=880n
meas tran nbias_low min v(nbias) from=780n to=880n
meas tran pbias_high max v(pbias) from=780n to=880n
meas tran pbias_low min v(pbias) from=780n to=880n
meas tran icpref_high max v(icp_ref) from=780n to=880n
meas tran icpref_low min v(icp_ref) from=780n to=880n
let nbias_tail = nbias_high - nbias_low
let pbias_tail = pbias_high - pbias_low
let icpref_tail = icpref_high - icpref_low
compose tails values $&nbias_tail $&pbias_tail $&icpref_tail
let tail_mv = 1e3 * vecmax(tails)
print tail_mv

* LAST EXIT FROM 2 MV
let nbias_gap = abs(v(nbias) - nbias_end)
let pbias_gap = abs(v(pbias) - pbias_end)
let icpref_gap = abs(v(icp_ref) - icpref_end)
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
