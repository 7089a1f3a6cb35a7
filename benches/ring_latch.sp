Ring latch condition at the common level of every node, band 15, trim at mid-code, vctrl at vdd/2, with its phase loads
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_boot.sp
.include spice/kobring_ring.sp
.include spice/kobring_band.sp
.include spice/kobring_trim.sp
.include spice/kobring_obuf.sp
.include spice/kobring_tap.sp
.include spice/kobring_tapload.sp
.include spice/kobring_div2.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES AND CONTROLS
* pd low and every node tied to n0, which holds the ring at the point where all stages sit at one level.
vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
vlane vlane 0 {vdd}
vhigh high 0 {vdd}
vpd pd 0 0
vbiaspd biaspd 0 0
vctl vsrc 0 {vdd/2}
rctl vsrc vctrl 4k

vtie1 n1 n0 0
vtie2 n2 n0 0
vtie3 n3 n0 0
vtie4 n4 n0 0
vtie5 n5 n0 0
vtie6 n6 n0 0
vtie7 n7 n0 0

* BIAS, RING, BANDS AND TRIM
xbias biaspd nbias pbias icp_ref vdd 0 kobring_bias
nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4
xboot pd byp bypb vdd 0 kobring_boot
xring vctrl pd nbias byp bypb vring n0 n1 n2 n3 n4 n5 n6 n7 vcore 0 kobring_ring
xband n0 n1 n2 n3 n4 n5 n6 n7 high high high high vdd 0 kobring_band
xtrim 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high high high high high high high high high high high high high high high high
+ 0 0 0 0 0 vring nbias byp bypb vcore 0 kobring_trim
cwvctrl vctrl 0 {cwire}
cwnbias nbias 0 {cwire}
cwpbias pbias 0 {cwire}
cwicpref icp_ref 0 {cwire}

* PHASE BUFFERS AND LANE LOADS
xobuf0 n0 n4 lane0 vdd 0 kobring_obuf
xobuf1 n1 n5 lane1 vdd 0 kobring_obuf
xobuf2 n2 n6 lane2 vdd 0 kobring_obuf
xobuf3 n3 n7 lane3 vdd 0 kobring_obuf
xobuf4 n4 n0 lane4 vdd 0 kobring_obuf
xobuf5 n5 n1 lane5 vdd 0 kobring_obuf
xobuf6 n6 n2 lane6 vdd 0 kobring_obuf
xobuf7 n7 n3 lane7 vdd 0 kobring_obuf
clane0 lane0 0 {20e-15*cscale}
clane1 lane1 0 {20e-15*cscale}
clane2 lane2 0 {20e-15*cscale}
clane3 lane3 0 {20e-15*cscale}
clane4 lane4 0 {20e-15*cscale}
clane5 lane5 0 {20e-15*cscale}
clane6 lane6 0 {20e-15*cscale}
clane7 lane7 0 {20e-15*cscale}
nlanen0 lout0 lane0 0 0 nmos_rvt l=20n nfin=24
nlanen1 lout1 lane1 0 0 nmos_rvt l=20n nfin=24
nlanen2 lout2 lane2 0 0 nmos_rvt l=20n nfin=24
nlanen3 lout3 lane3 0 0 nmos_rvt l=20n nfin=24
nlanen4 lout4 lane4 0 0 nmos_rvt l=20n nfin=24
nlanen5 lout5 lane5 0 0 nmos_rvt l=20n nfin=24
nlanen6 lout6 lane6 0 0 nmos_rvt l=20n nfin=24
nlanen7 lout7 lane7 0 0 nmos_rvt l=20n nfin=24
nlanep0 lout0 lane0 vlane vlane pmos_rvt l=20n nfin=24
nlanep1 lout1 lane1 vlane vlane pmos_rvt l=20n nfin=24
nlanep2 lout2 lane2 vlane vlane pmos_rvt l=20n nfin=24
nlanep3 lout3 lane3 vlane vlane pmos_rvt l=20n nfin=24
nlanep4 lout4 lane4 vlane vlane pmos_rvt l=20n nfin=24
nlanep5 lout5 lane5 vlane vlane pmos_rvt l=20n nfin=24
nlanep6 lout6 lane6 vlane vlane pmos_rvt l=20n nfin=24
nlanep7 lout7 lane7 vlane vlane pmos_rvt l=20n nfin=24
cwl0 lane0 0 {cwire}
cwl1 lane1 0 {cwire}
cwl2 lane2 0 {cwire}
cwl3 lane3 0 {cwire}
cwl4 lane4 0 {cwire}
cwl5 lane5 0 {cwire}
cwl6 lane6 0 {cwire}
cwl7 lane7 0 {cwire}
cwlo0 lout0 0 {cwire}
cwlo1 lout1 0 {cwire}
cwlo2 lout2 0 {cwire}
cwlo3 lout3 0 {cwire}
cwlo4 lout4 0 {cwire}
cwlo5 lout5 0 {cwire}
cwlo6 lout6 0 {cwire}
cwlo7 lout7 0 {cwire}

* TAPS AND DIVIDER
* Taps 0 and 4 clock the divider, and the others drive its clock-pin replica.
xtap0 n0 n4 tap0 vdd 0 kobring_tap
xtap1 n1 n5 tap1 vdd 0 kobring_tap
xtap2 n2 n6 tap2 vdd 0 kobring_tap
xtap3 n3 n7 tap3 vdd 0 kobring_tap
xtap4 n4 n0 tap4 vdd 0 kobring_tap
xtap5 n5 n1 tap5 vdd 0 kobring_tap
xtap6 n6 n2 tap6 vdd 0 kobring_tap
xtap7 n7 n3 tap7 vdd 0 kobring_tap
cwt0 tap0 0 {cwire}
cwt1 tap1 0 {cwire}
cwt2 tap2 0 {cwire}
cwt3 tap3 0 {cwire}
cwt4 tap4 0 {cwire}
cwt5 tap5 0 {cwire}
cwt6 tap6 0 {cwire}
cwt7 tap7 0 {cwire}
xtapload1 tap1 vdd 0 kobring_tapload
xtapload2 tap2 vdd 0 kobring_tapload
xtapload3 tap3 vdd 0 kobring_tapload
xtapload5 tap5 vdd 0 kobring_tapload
xtapload6 tap6 vdd 0 kobring_tapload
xtapload7 tap7 vdd 0 kobring_tapload
xdiv2 tap0 tap4 divp divn nbias vdd 0 kobring_div2
cwdp divp 0 {cwire}
cwdn divn 0 {cwire}


* Without a nodeset on vring, and on the trim DAC's sum node behind its output switch, the operating point
* failed at tt and -40 C. rshunt gives the nodes that only leakage holds a path.
.nodeset v(vring)={0.65*vdd} v(xtrim.isum)={0.65*vdd}
.options rshunt=1e9

.control
op

* LATCH CONDITION
* Linearised here, the ring's common-mode mode grows at (gm - gx - g0)/C and its differential mode at
* (0.707 gm + gx - g0)/C, so it leaves the common-mode latch only with gx over 0.146 gm. gm sums the
* stage devices that drive n0 (from n3) and gx the pair devices that drive n0 (from n4). The series
* devices degenerate the stage, so its own gm is lower than this sum and the ratio is a floor.
let node_v = v(n0)
let ring_v = v(vring)
let stage_gm = @n.xring.nin0_0[gm] + @n.xring.nin0_1[gm] + @n.xring.nin0_2[gm] + @n.xring.nin0_3[gm] + @n.xring.nin0_4[gm] + @n.xring.nin0_5[gm] + @n.xring.nin0_6[gm] + @n.xring.nin0_7[gm] + @n.xring.nip0_0[gm] + @n.xring.nip0_1[gm] + @n.xring.nip0_2[gm] + @n.xring.nip0_3[gm] + @n.xring.nip0_4[gm] + @n.xring.nip0_5[gm] + @n.xring.nip0_6[gm] + @n.xring.nip0_7[gm]
let pair_gm = @n.xring.nxn4_0[gm] + @n.xring.nxn4_1[gm] + @n.xring.nxp4_0[gm] + @n.xring.nxp4_1[gm]
if stage_gm le 0
  echo "Error: no stage transconductance at the common level"
else
  let gx_over_gm = pair_gm / stage_gm
  print node_v
  print ring_v
  print stage_gm
  print pair_gm
  print gx_over_gm
end
.endc

.end
