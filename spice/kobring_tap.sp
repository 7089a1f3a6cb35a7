.subckt kobring_tap in inb out vdd vss

* INPUT PAIR
* The same fins as the phase buffer's input, so every ring node sees one load. The tap's own timing
* never reaches a phase output, so its devices are lumped into fewer instances.
Nna1 xb in vss vss nmos_lvt l=20n nfin=4
Nna2 xb in vss vss nmos_lvt l=20n nfin=4
Nna3 xb in vss vss nmos_lvt l=20n nfin=4
Nna4 xb in vss vss nmos_lvt l=20n nfin=4
Npa1 xb in vdd vdd pmos_lvt l=20n nfin=2
Npa2 xb in vdd vdd pmos_lvt l=20n nfin=2
Nnb1 x inb vss vss nmos_lvt l=20n nfin=4
Nnb2 x inb vss vss nmos_lvt l=20n nfin=4
Nnb3 x inb vss vss nmos_lvt l=20n nfin=4
Nnb4 x inb vss vss nmos_lvt l=20n nfin=4
Npb1 x inb vdd vdd pmos_lvt l=20n nfin=2
Npb2 x inb vdd vdd pmos_lvt l=20n nfin=2

* CROSS-COUPLED PAIR
* The buffer's pair with its two instances lumped
Nlx x xb vss vss nmos_lvt l=20n nfin=2
Nplx x xb vdd vdd pmos_lvt l=20n nfin=2
Nlxb xb x vss vss nmos_lvt l=20n nfin=2
Nplxb xb x vdd vdd pmos_lvt l=20n nfin=2

* CLOCK DRIVER
* Sized for the divide-by-two clock input
Npout out xb vdd vdd pmos_lvt l=20n nfin=4
Nnout out xb vss vss nmos_lvt l=20n nfin=4

* MATCHING DUMMY
Npdum spare x vdd vdd pmos_lvt l=20n nfin=4
Nndum spare x vss vss nmos_lvt l=20n nfin=4

* WIRE LOADS
Cx x vss {cwire}
Cxb xb vss {cwire}
Cspare spare vss {cwire}
.ends
