.subckt kobring_band n0 n1 n2 n3 n4 n5 n6 n7 band3 band2 band1 band0 vdd vss

* BIT DECODE
* A capacitor is on while its band bit is low, so band 0 is the slowest
Nbn0 on0 band0 vss vss nmos_lvt l=20n nfin=2
Nbp0 on0 band0 vdd vdd pmos_lvt l=20n nfin=2
Nbn1 on1 band1 vss vss nmos_lvt l=20n nfin=2
Nbp1 on1 band1 vdd vdd pmos_lvt l=20n nfin=2
Nbn2 on2 band2 vss vss nmos_lvt l=20n nfin=2
Nbp2 on2 band2 vdd vdd pmos_lvt l=20n nfin=2
Nbn3 on3 band3 vss vss nmos_lvt l=20n nfin=2
Nbp3 on3 band3 vdd vdd pmos_lvt l=20n nfin=2

* SWITCHED CAPACITORS
* Bit b is 2^b identical 0.5 fF cells, so the wire load on each switch node scales with the
* weight and the bank stays binary.
Cb0_0_0 n0 x0_0_0 {0.5e-15*cscale}
Nsw0_0_0 x0_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb0_1_0 n0 x0_1_0 {0.5e-15*cscale}
Nsw0_1_0 x0_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb0_1_1 n0 x0_1_1 {0.5e-15*cscale}
Nsw0_1_1 x0_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb0_2_0 n0 x0_2_0 {0.5e-15*cscale}
Nsw0_2_0 x0_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb0_2_1 n0 x0_2_1 {0.5e-15*cscale}
Nsw0_2_1 x0_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb0_2_2 n0 x0_2_2 {0.5e-15*cscale}
Nsw0_2_2 x0_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb0_2_3 n0 x0_2_3 {0.5e-15*cscale}
Nsw0_2_3 x0_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb0_3_0 n0 x0_3_0 {0.5e-15*cscale}
Nsw0_3_0 x0_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb0_3_1 n0 x0_3_1 {0.5e-15*cscale}
Nsw0_3_1 x0_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb0_3_2 n0 x0_3_2 {0.5e-15*cscale}
Nsw0_3_2 x0_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb0_3_3 n0 x0_3_3 {0.5e-15*cscale}
Nsw0_3_3 x0_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb0_3_4 n0 x0_3_4 {0.5e-15*cscale}
Nsw0_3_4 x0_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb0_3_5 n0 x0_3_5 {0.5e-15*cscale}
Nsw0_3_5 x0_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb0_3_6 n0 x0_3_6 {0.5e-15*cscale}
Nsw0_3_6 x0_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb0_3_7 n0 x0_3_7 {0.5e-15*cscale}
Nsw0_3_7 x0_3_7 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_0_0 n1 x1_0_0 {0.5e-15*cscale}
Nsw1_0_0 x1_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb1_1_0 n1 x1_1_0 {0.5e-15*cscale}
Nsw1_1_0 x1_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb1_1_1 n1 x1_1_1 {0.5e-15*cscale}
Nsw1_1_1 x1_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb1_2_0 n1 x1_2_0 {0.5e-15*cscale}
Nsw1_2_0 x1_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb1_2_1 n1 x1_2_1 {0.5e-15*cscale}
Nsw1_2_1 x1_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb1_2_2 n1 x1_2_2 {0.5e-15*cscale}
Nsw1_2_2 x1_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb1_2_3 n1 x1_2_3 {0.5e-15*cscale}
Nsw1_2_3 x1_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb1_3_0 n1 x1_3_0 {0.5e-15*cscale}
Nsw1_3_0 x1_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_3_1 n1 x1_3_1 {0.5e-15*cscale}
Nsw1_3_1 x1_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_3_2 n1 x1_3_2 {0.5e-15*cscale}
Nsw1_3_2 x1_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_3_3 n1 x1_3_3 {0.5e-15*cscale}
Nsw1_3_3 x1_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_3_4 n1 x1_3_4 {0.5e-15*cscale}
Nsw1_3_4 x1_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_3_5 n1 x1_3_5 {0.5e-15*cscale}
Nsw1_3_5 x1_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_3_6 n1 x1_3_6 {0.5e-15*cscale}
Nsw1_3_6 x1_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb1_3_7 n1 x1_3_7 {0.5e-15*cscale}
Nsw1_3_7 x1_3_7 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_0_0 n2 x2_0_0 {0.5e-15*cscale}
Nsw2_0_0 x2_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb2_1_0 n2 x2_1_0 {0.5e-15*cscale}
Nsw2_1_0 x2_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb2_1_1 n2 x2_1_1 {0.5e-15*cscale}
Nsw2_1_1 x2_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb2_2_0 n2 x2_2_0 {0.5e-15*cscale}
Nsw2_2_0 x2_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb2_2_1 n2 x2_2_1 {0.5e-15*cscale}
Nsw2_2_1 x2_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb2_2_2 n2 x2_2_2 {0.5e-15*cscale}
Nsw2_2_2 x2_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb2_2_3 n2 x2_2_3 {0.5e-15*cscale}
Nsw2_2_3 x2_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb2_3_0 n2 x2_3_0 {0.5e-15*cscale}
Nsw2_3_0 x2_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_3_1 n2 x2_3_1 {0.5e-15*cscale}
Nsw2_3_1 x2_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_3_2 n2 x2_3_2 {0.5e-15*cscale}
Nsw2_3_2 x2_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_3_3 n2 x2_3_3 {0.5e-15*cscale}
Nsw2_3_3 x2_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_3_4 n2 x2_3_4 {0.5e-15*cscale}
Nsw2_3_4 x2_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_3_5 n2 x2_3_5 {0.5e-15*cscale}
Nsw2_3_5 x2_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_3_6 n2 x2_3_6 {0.5e-15*cscale}
Nsw2_3_6 x2_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb2_3_7 n2 x2_3_7 {0.5e-15*cscale}
Nsw2_3_7 x2_3_7 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_0_0 n3 x3_0_0 {0.5e-15*cscale}
Nsw3_0_0 x3_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb3_1_0 n3 x3_1_0 {0.5e-15*cscale}
Nsw3_1_0 x3_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb3_1_1 n3 x3_1_1 {0.5e-15*cscale}
Nsw3_1_1 x3_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb3_2_0 n3 x3_2_0 {0.5e-15*cscale}
Nsw3_2_0 x3_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb3_2_1 n3 x3_2_1 {0.5e-15*cscale}
Nsw3_2_1 x3_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb3_2_2 n3 x3_2_2 {0.5e-15*cscale}
Nsw3_2_2 x3_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb3_2_3 n3 x3_2_3 {0.5e-15*cscale}
Nsw3_2_3 x3_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb3_3_0 n3 x3_3_0 {0.5e-15*cscale}
Nsw3_3_0 x3_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_3_1 n3 x3_3_1 {0.5e-15*cscale}
Nsw3_3_1 x3_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_3_2 n3 x3_3_2 {0.5e-15*cscale}
Nsw3_3_2 x3_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_3_3 n3 x3_3_3 {0.5e-15*cscale}
Nsw3_3_3 x3_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_3_4 n3 x3_3_4 {0.5e-15*cscale}
Nsw3_3_4 x3_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_3_5 n3 x3_3_5 {0.5e-15*cscale}
Nsw3_3_5 x3_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_3_6 n3 x3_3_6 {0.5e-15*cscale}
Nsw3_3_6 x3_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb3_3_7 n3 x3_3_7 {0.5e-15*cscale}
Nsw3_3_7 x3_3_7 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_0_0 n4 x4_0_0 {0.5e-15*cscale}
Nsw4_0_0 x4_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb4_1_0 n4 x4_1_0 {0.5e-15*cscale}
Nsw4_1_0 x4_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb4_1_1 n4 x4_1_1 {0.5e-15*cscale}
Nsw4_1_1 x4_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb4_2_0 n4 x4_2_0 {0.5e-15*cscale}
Nsw4_2_0 x4_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb4_2_1 n4 x4_2_1 {0.5e-15*cscale}
Nsw4_2_1 x4_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb4_2_2 n4 x4_2_2 {0.5e-15*cscale}
Nsw4_2_2 x4_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb4_2_3 n4 x4_2_3 {0.5e-15*cscale}
Nsw4_2_3 x4_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb4_3_0 n4 x4_3_0 {0.5e-15*cscale}
Nsw4_3_0 x4_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_3_1 n4 x4_3_1 {0.5e-15*cscale}
Nsw4_3_1 x4_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_3_2 n4 x4_3_2 {0.5e-15*cscale}
Nsw4_3_2 x4_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_3_3 n4 x4_3_3 {0.5e-15*cscale}
Nsw4_3_3 x4_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_3_4 n4 x4_3_4 {0.5e-15*cscale}
Nsw4_3_4 x4_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_3_5 n4 x4_3_5 {0.5e-15*cscale}
Nsw4_3_5 x4_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_3_6 n4 x4_3_6 {0.5e-15*cscale}
Nsw4_3_6 x4_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb4_3_7 n4 x4_3_7 {0.5e-15*cscale}
Nsw4_3_7 x4_3_7 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_0_0 n5 x5_0_0 {0.5e-15*cscale}
Nsw5_0_0 x5_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb5_1_0 n5 x5_1_0 {0.5e-15*cscale}
Nsw5_1_0 x5_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb5_1_1 n5 x5_1_1 {0.5e-15*cscale}
Nsw5_1_1 x5_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb5_2_0 n5 x5_2_0 {0.5e-15*cscale}
Nsw5_2_0 x5_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb5_2_1 n5 x5_2_1 {0.5e-15*cscale}
Nsw5_2_1 x5_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb5_2_2 n5 x5_2_2 {0.5e-15*cscale}
Nsw5_2_2 x5_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb5_2_3 n5 x5_2_3 {0.5e-15*cscale}
Nsw5_2_3 x5_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb5_3_0 n5 x5_3_0 {0.5e-15*cscale}
Nsw5_3_0 x5_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_3_1 n5 x5_3_1 {0.5e-15*cscale}
Nsw5_3_1 x5_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_3_2 n5 x5_3_2 {0.5e-15*cscale}
Nsw5_3_2 x5_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_3_3 n5 x5_3_3 {0.5e-15*cscale}
Nsw5_3_3 x5_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_3_4 n5 x5_3_4 {0.5e-15*cscale}
Nsw5_3_4 x5_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_3_5 n5 x5_3_5 {0.5e-15*cscale}
Nsw5_3_5 x5_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_3_6 n5 x5_3_6 {0.5e-15*cscale}
Nsw5_3_6 x5_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb5_3_7 n5 x5_3_7 {0.5e-15*cscale}
Nsw5_3_7 x5_3_7 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_0_0 n6 x6_0_0 {0.5e-15*cscale}
Nsw6_0_0 x6_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb6_1_0 n6 x6_1_0 {0.5e-15*cscale}
Nsw6_1_0 x6_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb6_1_1 n6 x6_1_1 {0.5e-15*cscale}
Nsw6_1_1 x6_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb6_2_0 n6 x6_2_0 {0.5e-15*cscale}
Nsw6_2_0 x6_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb6_2_1 n6 x6_2_1 {0.5e-15*cscale}
Nsw6_2_1 x6_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb6_2_2 n6 x6_2_2 {0.5e-15*cscale}
Nsw6_2_2 x6_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb6_2_3 n6 x6_2_3 {0.5e-15*cscale}
Nsw6_2_3 x6_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb6_3_0 n6 x6_3_0 {0.5e-15*cscale}
Nsw6_3_0 x6_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_3_1 n6 x6_3_1 {0.5e-15*cscale}
Nsw6_3_1 x6_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_3_2 n6 x6_3_2 {0.5e-15*cscale}
Nsw6_3_2 x6_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_3_3 n6 x6_3_3 {0.5e-15*cscale}
Nsw6_3_3 x6_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_3_4 n6 x6_3_4 {0.5e-15*cscale}
Nsw6_3_4 x6_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_3_5 n6 x6_3_5 {0.5e-15*cscale}
Nsw6_3_5 x6_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_3_6 n6 x6_3_6 {0.5e-15*cscale}
Nsw6_3_6 x6_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb6_3_7 n6 x6_3_7 {0.5e-15*cscale}
Nsw6_3_7 x6_3_7 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_0_0 n7 x7_0_0 {0.5e-15*cscale}
Nsw7_0_0 x7_0_0 on0 vss vss nmos_slvt l=20n nfin=1
Cb7_1_0 n7 x7_1_0 {0.5e-15*cscale}
Nsw7_1_0 x7_1_0 on1 vss vss nmos_slvt l=20n nfin=1
Cb7_1_1 n7 x7_1_1 {0.5e-15*cscale}
Nsw7_1_1 x7_1_1 on1 vss vss nmos_slvt l=20n nfin=1
Cb7_2_0 n7 x7_2_0 {0.5e-15*cscale}
Nsw7_2_0 x7_2_0 on2 vss vss nmos_slvt l=20n nfin=1
Cb7_2_1 n7 x7_2_1 {0.5e-15*cscale}
Nsw7_2_1 x7_2_1 on2 vss vss nmos_slvt l=20n nfin=1
Cb7_2_2 n7 x7_2_2 {0.5e-15*cscale}
Nsw7_2_2 x7_2_2 on2 vss vss nmos_slvt l=20n nfin=1
Cb7_2_3 n7 x7_2_3 {0.5e-15*cscale}
Nsw7_2_3 x7_2_3 on2 vss vss nmos_slvt l=20n nfin=1
Cb7_3_0 n7 x7_3_0 {0.5e-15*cscale}
Nsw7_3_0 x7_3_0 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_3_1 n7 x7_3_1 {0.5e-15*cscale}
Nsw7_3_1 x7_3_1 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_3_2 n7 x7_3_2 {0.5e-15*cscale}
Nsw7_3_2 x7_3_2 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_3_3 n7 x7_3_3 {0.5e-15*cscale}
Nsw7_3_3 x7_3_3 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_3_4 n7 x7_3_4 {0.5e-15*cscale}
Nsw7_3_4 x7_3_4 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_3_5 n7 x7_3_5 {0.5e-15*cscale}
Nsw7_3_5 x7_3_5 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_3_6 n7 x7_3_6 {0.5e-15*cscale}
Nsw7_3_6 x7_3_6 on3 vss vss nmos_slvt l=20n nfin=1
Cb7_3_7 n7 x7_3_7 {0.5e-15*cscale}
Nsw7_3_7 x7_3_7 on3 vss vss nmos_slvt l=20n nfin=1

* WIRE LOADS
Cwon0 on0 vss {cwire}
Cwon1 on1 vss {cwire}
Cwon2 on2 vss {cwire}
Cwon3 on3 vss {cwire}
Cwx0_0_0 x0_0_0 vss {cwire}
Cwx0_1_0 x0_1_0 vss {cwire}
Cwx0_1_1 x0_1_1 vss {cwire}
Cwx0_2_0 x0_2_0 vss {cwire}
Cwx0_2_1 x0_2_1 vss {cwire}
Cwx0_2_2 x0_2_2 vss {cwire}
Cwx0_2_3 x0_2_3 vss {cwire}
Cwx0_3_0 x0_3_0 vss {cwire}
Cwx0_3_1 x0_3_1 vss {cwire}
Cwx0_3_2 x0_3_2 vss {cwire}
Cwx0_3_3 x0_3_3 vss {cwire}
Cwx0_3_4 x0_3_4 vss {cwire}
Cwx0_3_5 x0_3_5 vss {cwire}
Cwx0_3_6 x0_3_6 vss {cwire}
Cwx0_3_7 x0_3_7 vss {cwire}
Cwx1_0_0 x1_0_0 vss {cwire}
Cwx1_1_0 x1_1_0 vss {cwire}
Cwx1_1_1 x1_1_1 vss {cwire}
Cwx1_2_0 x1_2_0 vss {cwire}
Cwx1_2_1 x1_2_1 vss {cwire}
Cwx1_2_2 x1_2_2 vss {cwire}
Cwx1_2_3 x1_2_3 vss {cwire}
Cwx1_3_0 x1_3_0 vss {cwire}
Cwx1_3_1 x1_3_1 vss {cwire}
Cwx1_3_2 x1_3_2 vss {cwire}
Cwx1_3_3 x1_3_3 vss {cwire}
Cwx1_3_4 x1_3_4 vss {cwire}
Cwx1_3_5 x1_3_5 vss {cwire}
Cwx1_3_6 x1_3_6 vss {cwire}
Cwx1_3_7 x1_3_7 vss {cwire}
Cwx2_0_0 x2_0_0 vss {cwire}
Cwx2_1_0 x2_1_0 vss {cwire}
Cwx2_1_1 x2_1_1 vss {cwire}
Cwx2_2_0 x2_2_0 vss {cwire}
Cwx2_2_1 x2_2_1 vss {cwire}
Cwx2_2_2 x2_2_2 vss {cwire}
Cwx2_2_3 x2_2_3 vss {cwire}
Cwx2_3_0 x2_3_0 vss {cwire}
Cwx2_3_1 x2_3_1 vss {cwire}
Cwx2_3_2 x2_3_2 vss {cwire}
Cwx2_3_3 x2_3_3 vss {cwire}
Cwx2_3_4 x2_3_4 vss {cwire}
Cwx2_3_5 x2_3_5 vss {cwire}
Cwx2_3_6 x2_3_6 vss {cwire}
Cwx2_3_7 x2_3_7 vss {cwire}
Cwx3_0_0 x3_0_0 vss {cwire}
Cwx3_1_0 x3_1_0 vss {cwire}
Cwx3_1_1 x3_1_1 vss {cwire}
Cwx3_2_0 x3_2_0 vss {cwire}
Cwx3_2_1 x3_2_1 vss {cwire}
Cwx3_2_2 x3_2_2 vss {cwire}
Cwx3_2_3 x3_2_3 vss {cwire}
Cwx3_3_0 x3_3_0 vss {cwire}
Cwx3_3_1 x3_3_1 vss {cwire}
Cwx3_3_2 x3_3_2 vss {cwire}
Cwx3_3_3 x3_3_3 vss {cwire}
Cwx3_3_4 x3_3_4 vss {cwire}
Cwx3_3_5 x3_3_5 vss {cwire}
Cwx3_3_6 x3_3_6 vss {cwire}
Cwx3_3_7 x3_3_7 vss {cwire}
Cwx4_0_0 x4_0_0 vss {cwire}
Cwx4_1_0 x4_1_0 vss {cwire}
Cwx4_1_1 x4_1_1 vss {cwire}
Cwx4_2_0 x4_2_0 vss {cwire}
Cwx4_2_1 x4_2_1 vss {cwire}
Cwx4_2_2 x4_2_2 vss {cwire}
Cwx4_2_3 x4_2_3 vss {cwire}
Cwx4_3_0 x4_3_0 vss {cwire}
Cwx4_3_1 x4_3_1 vss {cwire}
Cwx4_3_2 x4_3_2 vss {cwire}
Cwx4_3_3 x4_3_3 vss {cwire}
Cwx4_3_4 x4_3_4 vss {cwire}
Cwx4_3_5 x4_3_5 vss {cwire}
Cwx4_3_6 x4_3_6 vss {cwire}
Cwx4_3_7 x4_3_7 vss {cwire}
Cwx5_0_0 x5_0_0 vss {cwire}
Cwx5_1_0 x5_1_0 vss {cwire}
Cwx5_1_1 x5_1_1 vss {cwire}
Cwx5_2_0 x5_2_0 vss {cwire}
Cwx5_2_1 x5_2_1 vss {cwire}
Cwx5_2_2 x5_2_2 vss {cwire}
Cwx5_2_3 x5_2_3 vss {cwire}
Cwx5_3_0 x5_3_0 vss {cwire}
Cwx5_3_1 x5_3_1 vss {cwire}
Cwx5_3_2 x5_3_2 vss {cwire}
Cwx5_3_3 x5_3_3 vss {cwire}
Cwx5_3_4 x5_3_4 vss {cwire}
Cwx5_3_5 x5_3_5 vss {cwire}
Cwx5_3_6 x5_3_6 vss {cwire}
Cwx5_3_7 x5_3_7 vss {cwire}
Cwx6_0_0 x6_0_0 vss {cwire}
Cwx6_1_0 x6_1_0 vss {cwire}
Cwx6_1_1 x6_1_1 vss {cwire}
Cwx6_2_0 x6_2_0 vss {cwire}
Cwx6_2_1 x6_2_1 vss {cwire}
Cwx6_2_2 x6_2_2 vss {cwire}
Cwx6_2_3 x6_2_3 vss {cwire}
Cwx6_3_0 x6_3_0 vss {cwire}
Cwx6_3_1 x6_3_1 vss {cwire}
Cwx6_3_2 x6_3_2 vss {cwire}
Cwx6_3_3 x6_3_3 vss {cwire}
Cwx6_3_4 x6_3_4 vss {cwire}
Cwx6_3_5 x6_3_5 vss {cwire}
Cwx6_3_6 x6_3_6 vss {cwire}
Cwx6_3_7 x6_3_7 vss {cwire}
Cwx7_0_0 x7_0_0 vss {cwire}
Cwx7_1_0 x7_1_0 vss {cwire}
Cwx7_1_1 x7_1_1 vss {cwire}
Cwx7_2_0 x7_2_0 vss {cwire}
Cwx7_2_1 x7_2_1 vss {cwire}
Cwx7_2_2 x7_2_2 vss {cwire}
Cwx7_2_3 x7_2_3 vss {cwire}
Cwx7_3_0 x7_3_0 vss {cwire}
Cwx7_3_1 x7_3_1 vss {cwire}
Cwx7_3_2 x7_3_2 vss {cwire}
Cwx7_3_3 x7_3_3 vss {cwire}
Cwx7_3_4 x7_3_4 vss {cwire}
Cwx7_3_5 x7_3_5 vss {cwire}
Cwx7_3_6 x7_3_6 vss {cwire}
Cwx7_3_7 x7_3_7 vss {cwire}
.ends
