* Behavioural bias: ideal 20 uA into the two diodes, and an ideal pump reference.
.subckt kobring_bias pd nbias pbias icp_ref vdd vss
in vdd nbias {20u}
nn nbias nbias vss vss nmos_lvt l=40n nfin=4
ip pbias vss {20u}
np pbias pbias vdd vdd pmos_lvt l=40n nfin=4
rref icp_ref vss 1e9
.ends kobring_bias
