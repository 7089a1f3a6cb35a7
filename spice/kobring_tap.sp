.subckt kobring_tap in inb out vdd vss

* INPUT PAIR
* The same single-fin instances as the phase buffer's input, so every ring node sees one load and each
* instance draws its own offset. The rest of the tap is lumped, because its timing never reaches a phase
* output.
Nna1 xb in vss vss nmos_lvt l=20n nfin=1
Nna2 xb in vss vss nmos_lvt l=20n nfin=1
Nna3 xb in vss vss nmos_lvt l=20n nfin=1
Nna4 xb in vss vss nmos_lvt l=20n nfin=1
Nna5 xb in vss vss nmos_lvt l=20n nfin=1
Nna6 xb in vss vss nmos_lvt l=20n nfin=1
Nna7 xb in vss vss nmos_lvt l=20n nfin=1
Nna8 xb in vss vss nmos_lvt l=20n nfin=1
Nna9 xb in vss vss nmos_lvt l=20n nfin=1
Nna10 xb in vss vss nmos_lvt l=20n nfin=1
Nna11 xb in vss vss nmos_lvt l=20n nfin=1
Nna12 xb in vss vss nmos_lvt l=20n nfin=1
Nna13 xb in vss vss nmos_lvt l=20n nfin=1
Nna14 xb in vss vss nmos_lvt l=20n nfin=1
Nna15 xb in vss vss nmos_lvt l=20n nfin=1
Nna16 xb in vss vss nmos_lvt l=20n nfin=1
Npa1 xb in vdd vdd pmos_lvt l=20n nfin=1
Npa2 xb in vdd vdd pmos_lvt l=20n nfin=1
Npa3 xb in vdd vdd pmos_lvt l=20n nfin=1
Npa4 xb in vdd vdd pmos_lvt l=20n nfin=1
Nnb1 x inb vss vss nmos_lvt l=20n nfin=1
Nnb2 x inb vss vss nmos_lvt l=20n nfin=1
Nnb3 x inb vss vss nmos_lvt l=20n nfin=1
Nnb4 x inb vss vss nmos_lvt l=20n nfin=1
Nnb5 x inb vss vss nmos_lvt l=20n nfin=1
Nnb6 x inb vss vss nmos_lvt l=20n nfin=1
Nnb7 x inb vss vss nmos_lvt l=20n nfin=1
Nnb8 x inb vss vss nmos_lvt l=20n nfin=1
Nnb9 x inb vss vss nmos_lvt l=20n nfin=1
Nnb10 x inb vss vss nmos_lvt l=20n nfin=1
Nnb11 x inb vss vss nmos_lvt l=20n nfin=1
Nnb12 x inb vss vss nmos_lvt l=20n nfin=1
Nnb13 x inb vss vss nmos_lvt l=20n nfin=1
Nnb14 x inb vss vss nmos_lvt l=20n nfin=1
Nnb15 x inb vss vss nmos_lvt l=20n nfin=1
Nnb16 x inb vss vss nmos_lvt l=20n nfin=1
Npb1 x inb vdd vdd pmos_lvt l=20n nfin=1
Npb2 x inb vdd vdd pmos_lvt l=20n nfin=1
Npb3 x inb vdd vdd pmos_lvt l=20n nfin=1
Npb4 x inb vdd vdd pmos_lvt l=20n nfin=1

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
