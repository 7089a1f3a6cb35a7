.subckt kobring_boot pd byp bypb vdd vss

* POWER-DOWN
Npdn pdb pd vss vss nmos_lvt l=20n nfin=1
Npdp pdb pd vdd vdd pmos_lvt l=20n nfin=1

* TIMER
* tmr is held at vdd in power-down and runs down through Rtmr once pd falls. byp stays high for about
* 1 us, past the bias block's settling. A pd pulse of a few nanoseconds leaves tmr near vss.
Nset tmr pdb vdd vdd pmos_lvt l=20n nfin=2
* 1.5 us, 0.7 uA in power-down
Rtmr tmr vss {1e6*rscale}
Ctmr tmr vss {1.5e-12*cscale}

* OUTPUTS
Nbyin bypb tmr vss vss nmos_lvt l=20n nfin=1
Nbyip bypb tmr vdd vdd pmos_lvt l=20n nfin=1
Nbyon byp bypb vss vss nmos_lvt l=20n nfin=2
Nbyop byp bypb vdd vdd pmos_lvt l=20n nfin=2

* WIRE LOADS
Cwpdb pdb vss {cwire}
Cwtmr tmr vss {cwire}
.ends
