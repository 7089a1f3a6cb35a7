.subckt kobring_band n0 n1 n2 n3 n4 n5 n6 n7 band3 band2 band1 band0 vdd vss

* BIT DECODE
* A capacitor is on while its band bit is low, so band 0 is the slowest
Nbn0 on0 band0 vss vss nmos_lvt l=20n nfin=4
Nbp0 on0 band0 vdd vdd pmos_lvt l=20n nfin=4
Nbn1 on1 band1 vss vss nmos_lvt l=20n nfin=4
Nbp1 on1 band1 vdd vdd pmos_lvt l=20n nfin=4
Nbn2 on2 band2 vss vss nmos_lvt l=20n nfin=4
Nbp2 on2 band2 vdd vdd pmos_lvt l=20n nfin=4
Nbn3 on3 band3 vss vss nmos_lvt l=20n nfin=4
Nbp3 on3 band3 vdd vdd pmos_lvt l=20n nfin=4

* SWITCHED CAPACITORS
* Bit b is 2^b units of 7 fF, each unit with an 8-fin switch, on every node. The unit and the ring's
* fixed current are set together: band 0 at the low window edge stays more than 5% below 3.9 GHz at ff,
* and band 15 at mid-window more than 10% above 5.0 GHz at ss, at both temperature ends.
Cb0_0 n0 x0_0 {7.0e-15*cscale}
Nsw0_0 x0_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb0_1 n0 x0_1 {14.0e-15*cscale}
Nsw0_1 x0_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb0_2 n0 x0_2 {28.0e-15*cscale}
Nsw0_2 x0_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb0_3 n0 x0_3 {56.0e-15*cscale}
Nsw0_3 x0_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8
Cb1_0 n1 x1_0 {7.0e-15*cscale}
Nsw1_0 x1_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb1_1 n1 x1_1 {14.0e-15*cscale}
Nsw1_1 x1_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb1_2 n1 x1_2 {28.0e-15*cscale}
Nsw1_2 x1_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb1_3 n1 x1_3 {56.0e-15*cscale}
Nsw1_3 x1_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8
Cb2_0 n2 x2_0 {7.0e-15*cscale}
Nsw2_0 x2_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb2_1 n2 x2_1 {14.0e-15*cscale}
Nsw2_1 x2_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb2_2 n2 x2_2 {28.0e-15*cscale}
Nsw2_2 x2_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb2_3 n2 x2_3 {56.0e-15*cscale}
Nsw2_3 x2_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8
Cb3_0 n3 x3_0 {7.0e-15*cscale}
Nsw3_0 x3_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb3_1 n3 x3_1 {14.0e-15*cscale}
Nsw3_1 x3_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb3_2 n3 x3_2 {28.0e-15*cscale}
Nsw3_2 x3_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb3_3 n3 x3_3 {56.0e-15*cscale}
Nsw3_3 x3_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8
Cb4_0 n4 x4_0 {7.0e-15*cscale}
Nsw4_0 x4_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb4_1 n4 x4_1 {14.0e-15*cscale}
Nsw4_1 x4_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb4_2 n4 x4_2 {28.0e-15*cscale}
Nsw4_2 x4_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb4_3 n4 x4_3 {56.0e-15*cscale}
Nsw4_3 x4_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8
Cb5_0 n5 x5_0 {7.0e-15*cscale}
Nsw5_0 x5_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb5_1 n5 x5_1 {14.0e-15*cscale}
Nsw5_1 x5_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb5_2 n5 x5_2 {28.0e-15*cscale}
Nsw5_2 x5_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb5_3 n5 x5_3 {56.0e-15*cscale}
Nsw5_3 x5_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8
Cb6_0 n6 x6_0 {7.0e-15*cscale}
Nsw6_0 x6_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb6_1 n6 x6_1 {14.0e-15*cscale}
Nsw6_1 x6_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb6_2 n6 x6_2 {28.0e-15*cscale}
Nsw6_2 x6_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb6_3 n6 x6_3 {56.0e-15*cscale}
Nsw6_3 x6_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8
Cb7_0 n7 x7_0 {7.0e-15*cscale}
Nsw7_0 x7_0 on0 vss vss nmos_slvt l=20n nfin=8 m=1
Cb7_1 n7 x7_1 {14.0e-15*cscale}
Nsw7_1 x7_1 on1 vss vss nmos_slvt l=20n nfin=8 m=2
Cb7_2 n7 x7_2 {28.0e-15*cscale}
Nsw7_2 x7_2 on2 vss vss nmos_slvt l=20n nfin=8 m=4
Cb7_3 n7 x7_3 {56.0e-15*cscale}
Nsw7_3 x7_3 on3 vss vss nmos_slvt l=20n nfin=8 m=8

* WIRE LOADS
Cwon0 on0 vss {cwire}
Cwon1 on1 vss {cwire}
Cwon2 on2 vss {cwire}
Cwon3 on3 vss {cwire}
Cwx0_0 x0_0 vss {cwire}
Cwx0_1 x0_1 vss {cwire}
Cwx0_2 x0_2 vss {cwire}
Cwx0_3 x0_3 vss {cwire}
Cwx1_0 x1_0 vss {cwire}
Cwx1_1 x1_1 vss {cwire}
Cwx1_2 x1_2 vss {cwire}
Cwx1_3 x1_3 vss {cwire}
Cwx2_0 x2_0 vss {cwire}
Cwx2_1 x2_1 vss {cwire}
Cwx2_2 x2_2 vss {cwire}
Cwx2_3 x2_3 vss {cwire}
Cwx3_0 x3_0 vss {cwire}
Cwx3_1 x3_1 vss {cwire}
Cwx3_2 x3_2 vss {cwire}
Cwx3_3 x3_3 vss {cwire}
Cwx4_0 x4_0 vss {cwire}
Cwx4_1 x4_1 vss {cwire}
Cwx4_2 x4_2 vss {cwire}
Cwx4_3 x4_3 vss {cwire}
Cwx5_0 x5_0 vss {cwire}
Cwx5_1 x5_1 vss {cwire}
Cwx5_2 x5_2 vss {cwire}
Cwx5_3 x5_3 vss {cwire}
Cwx6_0 x6_0 vss {cwire}
Cwx6_1 x6_1 vss {cwire}
Cwx6_2 x6_2 vss {cwire}
Cwx6_3 x6_3 vss {cwire}
Cwx7_0 x7_0 vss {cwire}
Cwx7_1 x7_1 vss {cwire}
Cwx7_2 x7_2 vss {cwire}
Cwx7_3 x7_3 vss {cwire}
.ends
