.subckt kobring_obuf in inb out vdd vss

* INPUT PAIR
* The 15 mV offset is drawn per instance, so the pull-down that starts the rising output edge is
* sixteen single-fin instances, and the pull-up four. Weak pull-ups also put the trip point near the
* middle of the ring swing.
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
* Half the input pull-up, enough to tie the halves to one crossing without slowing them
Nlx1 x xb vss vss nmos_lvt l=20n nfin=1
Nlx2 x xb vss vss nmos_lvt l=20n nfin=1
Nplx1 x xb vdd vdd pmos_lvt l=20n nfin=1
Nplx2 x xb vdd vdd pmos_lvt l=20n nfin=1
Nlxb1 xb x vss vss nmos_lvt l=20n nfin=1
Nlxb2 xb x vss vss nmos_lvt l=20n nfin=1
Nplxb1 xb x vdd vdd pmos_lvt l=20n nfin=1
Nplxb2 xb x vdd vdd pmos_lvt l=20n nfin=1

* LANE DRIVER
* Driven straight from xb, so the rising output follows the fast pull-down of xb. Single-fin
* instances again, because the pull-up sets the 50% crossing into 20 fF and the lane inverter.
Npout1 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout2 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout3 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout4 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout5 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout6 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout7 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout8 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout9 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout10 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout11 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout12 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout13 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout14 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout15 out xb vdd vdd pmos_lvt l=20n nfin=1
Npout16 out xb vdd vdd pmos_lvt l=20n nfin=1
Nnout1 out xb vss vss nmos_lvt l=20n nfin=1
Nnout2 out xb vss vss nmos_lvt l=20n nfin=1
Nnout3 out xb vss vss nmos_lvt l=20n nfin=1
Nnout4 out xb vss vss nmos_lvt l=20n nfin=1
Nnout5 out xb vss vss nmos_lvt l=20n nfin=1
Nnout6 out xb vss vss nmos_lvt l=20n nfin=1
Nnout7 out xb vss vss nmos_lvt l=20n nfin=1
Nnout8 out xb vss vss nmos_lvt l=20n nfin=1

* MATCHING DUMMY
Npdum spare x vdd vdd pmos_lvt l=20n nfin=16
Nndum spare x vss vss nmos_lvt l=20n nfin=8

* WIRE LOADS
Cx x vss {cwire}
Cxb xb vss {cwire}
Cspare spare vss {cwire}
.ends
