.subckt kobring_cml2cmos inp inn out vdd vss

* AC COUPLING AND SELF-BIAS
* 1 Mohm over an inverter gain near 6 gives about 1.5 ns with 10 fF, long enough to keep edges at 0.5 GHz
Cca inp a {10f*cscale}
Ccb inn b {10f*cscale}
Rfa a ya {1meg*rscale}
Rfb b yb {1meg*rscale}
* DC TIE
* b sits a few mV below its trip point, so with the input still the output rests at a rail and not at
* mid-supply, where the counter's operating point does not converge.
Rtie b vss {30meg*rscale}

* FIRST STAGE
Nna ya a vss vss nmos_lvt l=20n nfin=2
Npa ya a vdd vdd pmos_lvt l=20n nfin=2
Nnb yb b vss vss nmos_lvt l=20n nfin=2
Npb yb b vdd vdd pmos_lvt l=20n nfin=2

* SECOND STAGE
Nnza za ya vss vss nmos_lvt l=20n nfin=3
Npza za ya vdd vdd pmos_lvt l=20n nfin=3
Nnzb zb yb vss vss nmos_lvt l=20n nfin=3
Npzb zb yb vdd vdd pmos_lvt l=20n nfin=3

* CROSS-COUPLED KEEPER
* weak enough to be overridden by the second stage, it pulls za and zb apart and evens the duty
Nnka zb za vss vss nmos_lvt l=20n nfin=1
Npka zb za vdd vdd pmos_lvt l=20n nfin=1
Nnkb za zb vss vss nmos_lvt l=20n nfin=1
Npkb za zb vdd vdd pmos_lvt l=20n nfin=1

* OUTPUT AND DUMMY
* Sized for the counter's 2-fin clock inverter. A larger output kicks that inverter's output past the
* rails on every edge.
Nno out zb vss vss nmos_lvt l=20n nfin=2
Npo out zb vdd vdd pmos_lvt l=20n nfin=2
Nnd dummy za vss vss nmos_lvt l=20n nfin=2
Npd dummy za vdd vdd pmos_lvt l=20n nfin=2

* WIRE LOADS
Cw1 a vss {cwire}
Cw2 b vss {cwire}
Cw3 ya vss {cwire}
Cw4 yb vss {cwire}
Cw5 za vss {cwire}
Cw6 zb vss {cwire}
Cw7 dummy vss {cwire}
Cw8 out vss {cwire}
.ends
