.subckt kobring_tapload ck vdd vss

* DIVIDER CLOCK-PIN REPLICA
* One clock pin of kobring_div2 carries two nmos_slvt nfin=12 switches and two pmos_lvt nfin=1 loads.
* Their channels are tied to the rails here, so the replica draws no current.
Nclk vss ck vss vss nmos_slvt l=20n nfin=24
Npld vdd ck vdd vdd pmos_lvt l=20n nfin=2
.ends
