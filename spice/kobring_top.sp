.subckt kobring_top ref pd preset cp_en icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin4 bin3 bin2 bin1 bin0 divsel1 divsel0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb_clk win_hi win_lo vctrl vdd vss

* BIAS AND LOOP
xbias pd nbias pbias icp_ref vdd vss kobring_bias
xpfd ref fb_clk up upb dn dnb vdd vss kobring_pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en vctrl icp_ref vdd vss kobring_cp
xlf vctrl preset vmid vdd vss kobring_lf
xwcomp vctrl nbias vmid win_hi win_lo vdd vss kobring_wcomp

* OSCILLATOR
xboot pd byp bypb vdd vss kobring_boot
xring vctrl pd nbias byp bypb vring n0 n1 n2 n3 n4 n5 n6 n7 vdd vss kobring_ring
xband n0 n1 n2 n3 n4 n5 n6 n7 band3 band2 band1 band0 vdd vss kobring_band
xtrim therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin4 bin3 bin2 bin1 bin0 vring nbias byp bypb vdd vss kobring_trim

* PHASE OUTPUTS
xobuf0 n0 n4 ph0 vdd vss kobring_obuf
xobuf1 n1 n5 ph1 vdd vss kobring_obuf
xobuf2 n2 n6 ph2 vdd vss kobring_obuf
xobuf3 n3 n7 ph3 vdd vss kobring_obuf
xobuf4 n4 n0 ph4 vdd vss kobring_obuf
xobuf5 n5 n1 ph5 vdd vss kobring_obuf
xobuf6 n6 n2 ph6 vdd vss kobring_obuf
xobuf7 n7 n3 ph7 vdd vss kobring_obuf

* TAPS
* Every node carries one tap so that the eight phases see equal loads. Taps 0 and 4 clock the divider and
* the other six drive replicas of its clock pins.
xtap0 n0 n4 tap0 vdd vss kobring_tap
xtap1 n1 n5 tap1 vdd vss kobring_tap
xtap2 n2 n6 tap2 vdd vss kobring_tap
xtap3 n3 n7 tap3 vdd vss kobring_tap
xtap4 n4 n0 tap4 vdd vss kobring_tap
xtap5 n5 n1 tap5 vdd vss kobring_tap
xtap6 n6 n2 tap6 vdd vss kobring_tap
xtap7 n7 n3 tap7 vdd vss kobring_tap

* FEEDBACK DIVIDER
xdiv2 tap0 tap4 div2p div2n nbias vdd vss kobring_div2
xtapload1 tap1 vdd vss kobring_tapload
xtapload2 tap2 vdd vss kobring_tapload
xtapload3 tap3 vdd vss kobring_tapload
xtapload5 tap5 vdd vss kobring_tapload
xtapload6 tap6 vdd vss kobring_tapload
xtapload7 tap7 vdd vss kobring_tapload
xcml2cmos div2p div2n div2_out vdd vss kobring_cml2cmos
xcount div2_out divsel1 divsel0 fb_clk vdd vss kobring_count

* WIRE LOADS
cw_nbias nbias vss {cwire}
cw_pbias pbias vss {cwire}
cw_icp_ref icp_ref vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_vmid vmid vss {cwire}
cw_win_hi win_hi vss {cwire}
cw_win_lo win_lo vss {cwire}
cw_vring vring vss {cwire}
cw_byp byp vss {cwire}
cw_bypb bypb vss {cwire}
cw_n0 n0 vss {cwire}
cw_n1 n1 vss {cwire}
cw_n2 n2 vss {cwire}
cw_n3 n3 vss {cwire}
cw_n4 n4 vss {cwire}
cw_n5 n5 vss {cwire}
cw_n6 n6 vss {cwire}
cw_n7 n7 vss {cwire}
cw_ph0 ph0 vss {cwire}
cw_ph1 ph1 vss {cwire}
cw_ph2 ph2 vss {cwire}
cw_ph3 ph3 vss {cwire}
cw_ph4 ph4 vss {cwire}
cw_ph5 ph5 vss {cwire}
cw_ph6 ph6 vss {cwire}
cw_ph7 ph7 vss {cwire}
cw_tap0 tap0 vss {cwire}
cw_tap1 tap1 vss {cwire}
cw_tap2 tap2 vss {cwire}
cw_tap3 tap3 vss {cwire}
cw_tap4 tap4 vss {cwire}
cw_tap5 tap5 vss {cwire}
cw_tap6 tap6 vss {cwire}
cw_tap7 tap7 vss {cwire}
cw_div2p div2p vss {cwire}
cw_div2n div2n vss {cwire}
cw_div2_out div2_out vss {cwire}
cw_fb_clk fb_clk vss {cwire}
.ends kobring_top
