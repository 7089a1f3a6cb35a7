Ring and trim DAC supply current with pd high on the ring and the bias
* Run by hand from the project root with a .spiceinit that loads the kit's bsimcmg.osdi. The lines below
* stand in for what signoff supplies, which drops them.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include spice/kobring_bias.sp
.include spice/kobring_boot.sp
.include spice/kobring_ring.sp
.include spice/kobring_band.sp
.include spice/kobring_trim.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

* SUPPLIES AND CONTROLS
* The buffers and taps draw nothing from vcore, so they are left out.
vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
vhigh high 0 {vdd}
vpd pd 0 {vdd}
vctl vsrc 0 {vdd/2}
rctl vsrc vctrl 4k

* BIAS, RING, BANDS AND TRIM
xbias pd nbias pbias icp_ref vdd 0 kobring_bias
nicp icp_ref icp_ref vdd vdd pmos_lvt l=40n nfin=4
xboot pd byp bypb vdd 0 kobring_boot
xring vctrl pd nbias byp bypb vring n0 n1 n2 n3 n4 n5 n6 n7 vcore 0 kobring_ring
xband n0 n1 n2 n3 n4 n5 n6 n7 0 0 0 0 vdd 0 kobring_band
xtrim 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high high high high high high high high high high high high high high high high
+ 0 0 0 0 0 vring nbias byp bypb vcore 0 kobring_trim
cwvctrl vctrl 0 {cwire}
cwnbias nbias 0 {cwire}
cwpbias pbias 0 {cwire}
cwicpref icp_ref 0 {cwire}

.options method=gear rshunt=1e9

.control
* From the operating point with pd high. Nothing switches, so the step is long.
tran 0.2n 300n

* SETTLED CURRENT
* The mean over the last 50 ns must agree within 2 % with the mean over the 50 ns before.
meas tran core_before avg i(vcore) from=200n to=250n
meas tran core_last avg i(vcore) from=250n to=300n
let drift = abs(core_last - core_before) / max(abs(core_last), abs(core_before))
if drift > 0.02
  echo "Error: the power-down current moves by more than 2 % between the last two 50 ns spans"
else
  let pd_current_ua = -1e6 * core_last
  print pd_current_ua
end
.endc

.end
