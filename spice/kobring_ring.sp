.subckt kobring_ring vctrl pd pbias vring n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* POWER-DOWN LOGIC
Npdbn pdb pd vss vss nmos_lvt l=20n nfin=1
Npdbp pdb pd vdd vdd pmos_lvt l=20n nfin=1

* LOCAL BIAS COPY
* pgate follows pbias through a transmission gate and is pulled to vdd in power-down, which turns
* off the fixed source
Ngatn pbias pdb pgate vss nmos_lvt l=20n nfin=2
Ngatp pbias pd pgate vdd pmos_lvt l=20n nfin=2
Ngoff pgate pdb vdd vdd pmos_lvt l=20n nfin=2

* FIXED SUPPLY CURRENT
* 60 fins against the 4-fin pbias diode, about 0.27 mA at tt
Nfix vring pgate vdd vdd pmos_lvt l=40n nfin=10 m=6

* V-TO-I
* A source-degenerated slvt device from vctrl. The mirror runs at a low current density so that
* its output stays saturated at the top of the window.
Nvin vtoi vctrl sx vss nmos_slvt l=40n nfin=16
Rvdeg sx vss {2.5e3*rscale}
Nvdio vtoi vtoi vdd vdd pmos_lvt l=40n nfin=24
Nvout vring vtoi vdd vdd pmos_lvt l=40n nfin=30 m=8
Nvoff vtoi pdb vdd vdd pmos_lvt l=20n nfin=2

* STAGES
* n(k) is driven by n(k+3), so the twist closes the loop. Each device is four instances to
* average their threshold offsets, and l=80n keeps flicker noise down.
Nin0_0 n0 n3 vss vss nmos_slvt l=80n nfin=24
Nin0_1 n0 n3 vss vss nmos_slvt l=80n nfin=24
Nin0_2 n0 n3 vss vss nmos_slvt l=80n nfin=24
Nin0_3 n0 n3 vss vss nmos_slvt l=80n nfin=24
Nip0_0 n0 n3 vring vdd pmos_slvt l=80n nfin=36
Nip0_1 n0 n3 vring vdd pmos_slvt l=80n nfin=36
Nip0_2 n0 n3 vring vdd pmos_slvt l=80n nfin=36
Nip0_3 n0 n3 vring vdd pmos_slvt l=80n nfin=36
Nin1_0 n1 n4 vss vss nmos_slvt l=80n nfin=24
Nin1_1 n1 n4 vss vss nmos_slvt l=80n nfin=24
Nin1_2 n1 n4 vss vss nmos_slvt l=80n nfin=24
Nin1_3 n1 n4 vss vss nmos_slvt l=80n nfin=24
Nip1_0 n1 n4 vring vdd pmos_slvt l=80n nfin=36
Nip1_1 n1 n4 vring vdd pmos_slvt l=80n nfin=36
Nip1_2 n1 n4 vring vdd pmos_slvt l=80n nfin=36
Nip1_3 n1 n4 vring vdd pmos_slvt l=80n nfin=36
Nin2_0 n2 n5 vss vss nmos_slvt l=80n nfin=24
Nin2_1 n2 n5 vss vss nmos_slvt l=80n nfin=24
Nin2_2 n2 n5 vss vss nmos_slvt l=80n nfin=24
Nin2_3 n2 n5 vss vss nmos_slvt l=80n nfin=24
Nip2_0 n2 n5 vring vdd pmos_slvt l=80n nfin=36
Nip2_1 n2 n5 vring vdd pmos_slvt l=80n nfin=36
Nip2_2 n2 n5 vring vdd pmos_slvt l=80n nfin=36
Nip2_3 n2 n5 vring vdd pmos_slvt l=80n nfin=36
Nin3_0 n3 n6 vss vss nmos_slvt l=80n nfin=24
Nin3_1 n3 n6 vss vss nmos_slvt l=80n nfin=24
Nin3_2 n3 n6 vss vss nmos_slvt l=80n nfin=24
Nin3_3 n3 n6 vss vss nmos_slvt l=80n nfin=24
Nip3_0 n3 n6 vring vdd pmos_slvt l=80n nfin=36
Nip3_1 n3 n6 vring vdd pmos_slvt l=80n nfin=36
Nip3_2 n3 n6 vring vdd pmos_slvt l=80n nfin=36
Nip3_3 n3 n6 vring vdd pmos_slvt l=80n nfin=36
Nin4_0 n4 n7 vss vss nmos_slvt l=80n nfin=24
Nin4_1 n4 n7 vss vss nmos_slvt l=80n nfin=24
Nin4_2 n4 n7 vss vss nmos_slvt l=80n nfin=24
Nin4_3 n4 n7 vss vss nmos_slvt l=80n nfin=24
Nip4_0 n4 n7 vring vdd pmos_slvt l=80n nfin=36
Nip4_1 n4 n7 vring vdd pmos_slvt l=80n nfin=36
Nip4_2 n4 n7 vring vdd pmos_slvt l=80n nfin=36
Nip4_3 n4 n7 vring vdd pmos_slvt l=80n nfin=36
Nin5_0 n5 n0 vss vss nmos_slvt l=80n nfin=24
Nin5_1 n5 n0 vss vss nmos_slvt l=80n nfin=24
Nin5_2 n5 n0 vss vss nmos_slvt l=80n nfin=24
Nin5_3 n5 n0 vss vss nmos_slvt l=80n nfin=24
Nip5_0 n5 n0 vring vdd pmos_slvt l=80n nfin=36
Nip5_1 n5 n0 vring vdd pmos_slvt l=80n nfin=36
Nip5_2 n5 n0 vring vdd pmos_slvt l=80n nfin=36
Nip5_3 n5 n0 vring vdd pmos_slvt l=80n nfin=36
Nin6_0 n6 n1 vss vss nmos_slvt l=80n nfin=24
Nin6_1 n6 n1 vss vss nmos_slvt l=80n nfin=24
Nin6_2 n6 n1 vss vss nmos_slvt l=80n nfin=24
Nin6_3 n6 n1 vss vss nmos_slvt l=80n nfin=24
Nip6_0 n6 n1 vring vdd pmos_slvt l=80n nfin=36
Nip6_1 n6 n1 vring vdd pmos_slvt l=80n nfin=36
Nip6_2 n6 n1 vring vdd pmos_slvt l=80n nfin=36
Nip6_3 n6 n1 vring vdd pmos_slvt l=80n nfin=36
Nin7_0 n7 n2 vss vss nmos_slvt l=80n nfin=24
Nin7_1 n7 n2 vss vss nmos_slvt l=80n nfin=24
Nin7_2 n7 n2 vss vss nmos_slvt l=80n nfin=24
Nin7_3 n7 n2 vss vss nmos_slvt l=80n nfin=24
Nip7_0 n7 n2 vring vdd pmos_slvt l=80n nfin=36
Nip7_1 n7 n2 vring vdd pmos_slvt l=80n nfin=36
Nip7_2 n7 n2 vring vdd pmos_slvt l=80n nfin=36
Nip7_3 n7 n2 vring vdd pmos_slvt l=80n nfin=36

* CROSS-COUPLED PAIRS
* 6 fins a device (a quarter of one stage nmos instance), to hold each pair complementary
Nxn0 n4 n0 vss vss nmos_slvt l=80n nfin=6
Nxp0 n4 n0 vring vdd pmos_slvt l=80n nfin=6
Nxn1 n5 n1 vss vss nmos_slvt l=80n nfin=6
Nxp1 n5 n1 vring vdd pmos_slvt l=80n nfin=6
Nxn2 n6 n2 vss vss nmos_slvt l=80n nfin=6
Nxp2 n6 n2 vring vdd pmos_slvt l=80n nfin=6
Nxn3 n7 n3 vss vss nmos_slvt l=80n nfin=6
Nxp3 n7 n3 vring vdd pmos_slvt l=80n nfin=6
Nxn4 n0 n4 vss vss nmos_slvt l=80n nfin=6
Nxp4 n0 n4 vring vdd pmos_slvt l=80n nfin=6
Nxn5 n1 n5 vss vss nmos_slvt l=80n nfin=6
Nxp5 n1 n5 vring vdd pmos_slvt l=80n nfin=6
Nxn6 n2 n6 vss vss nmos_slvt l=80n nfin=6
Nxp6 n2 n6 vring vdd pmos_slvt l=80n nfin=6
Nxn7 n3 n7 vss vss nmos_slvt l=80n nfin=6
Nxp7 n3 n7 vring vdd pmos_slvt l=80n nfin=6

* PRESET
* Power-down pulls n0..n3 low and n4..n7 high. The inverters at the twist stay in the loop and
* overpower these weak devices, so in power-down the ring rests in the common-mode pattern and the
* V-to-I still feeds vring (ring notes, Power-down). The pull-ups are single fins at l=200n to
* limit the current where they meet a stage inverter. Every node carries one device of each kind,
* the unused one held off, to keep the loads equal.
Nfn0 n0 pd vss vss nmos_lvt l=40n nfin=2
Nfp0 n0 vdd vdd vdd pmos_lvt l=200n nfin=1
Nfn1 n1 pd vss vss nmos_lvt l=40n nfin=2
Nfp1 n1 vdd vdd vdd pmos_lvt l=200n nfin=1
Nfn2 n2 pd vss vss nmos_lvt l=40n nfin=2
Nfp2 n2 vdd vdd vdd pmos_lvt l=200n nfin=1
Nfn3 n3 pd vss vss nmos_lvt l=40n nfin=2
Nfp3 n3 vdd vdd vdd pmos_lvt l=200n nfin=1
Nfn4 n4 vss vss vss nmos_lvt l=40n nfin=2
Nfp4 n4 pdb vdd vdd pmos_lvt l=200n nfin=1
Nfn5 n5 vss vss vss nmos_lvt l=40n nfin=2
Nfp5 n5 pdb vdd vdd pmos_lvt l=200n nfin=1
Nfn6 n6 vss vss vss nmos_lvt l=40n nfin=2
Nfp6 n6 pdb vdd vdd pmos_lvt l=200n nfin=1
Nfn7 n7 vss vss vss nmos_lvt l=40n nfin=2
Nfp7 n7 pdb vdd vdd pmos_lvt l=200n nfin=1

* SUPPLY DECOUPLING
Cvring vring vss {100e-15*cscale}

* WIRE LOADS
Cwn0 n0 vss {cwire}
Cwn1 n1 vss {cwire}
Cwn2 n2 vss {cwire}
Cwn3 n3 vss {cwire}
Cwn4 n4 vss {cwire}
Cwn5 n5 vss {cwire}
Cwn6 n6 vss {cwire}
Cwn7 n7 vss {cwire}
Cwvring vring vss {cwire}
Cwpdb pdb vss {cwire}
Cwpgate pgate vss {cwire}
Cwvtoi vtoi vss {cwire}
Cwsx sx vss {cwire}
.ends
