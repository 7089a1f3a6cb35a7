.subckt kobring_tapload ck vdd vss

* DIVIDER CLOCK-PIN REPLICA
* One kobring_div2 clock pin drives two nmos_slvt nfin=12 switches and two pmos_lvt nfin=1 loads. The
* replica is an inverter so that every device has a DC path, because a device with drain, source and
* bulk on one rail leaves its internal nodes singular. The Miller charge is counted in the sizing, and
* 17 fins match the pin's gate charge within 4% at tt and at ss and ff at both temperature ends.
Nclk x ck vss vss nmos_slvt l=20n nfin=17
Npld x ck vdd vdd pmos_lvt l=20n nfin=2

* OUTPUT LOAD
* 1 fF slows the replica's otherwise unloaded output, which stalled the whole IP at a 2 ps step at ff and
* -40 C. It moves the gate charge by under 0.3%.
Cslow x vss {1f*cscale}

* WIRE LOADS
Cwx x vss {cwire}
.ends
