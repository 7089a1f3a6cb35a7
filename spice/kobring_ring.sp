.subckt kobring_ring vctrl pd pbias vring n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* POWER-DOWN LOGIC
Npdbn pdb pd vss vss nmos_lvt l=20n nfin=1
Npdbp pdb pd vdd vdd pmos_lvt l=20n nfin=1

* Local copy of pbias, pulled to vdd in power-down so that every source turns off
Ngatn pbias pdb pgate vss nmos_lvt l=20n nfin=1
Ngatp pbias pd pgate vdd pmos_lvt l=20n nfin=1
Ngoff pgate pdb vdd vdd pmos_lvt l=20n nfin=1

* FIXED SUPPLY CURRENT
* 16 fins against the 4-fin pbias diode, about 80 uA
Nfix vring pgate vdd vdd pmos_lvt l=40n nfin=16

* CONTROL REFERENCE
* vdd/2 divider, centred on the loop filter's vmid so that the V-to-I is balanced mid-window
Nrefp vdd pd rtop vdd pmos_lvt l=20n nfin=2
Rreft rtop vref {150e3*rscale}
Rrefb vref rbot {150e3*rscale}
Nrefn rbot pdb vss vss nmos_lvt l=20n nfin=2

* V-TO-I
* Tail reference 20 uA into an nmos diode, 10 uA a tail
Ntref ntail pgate vdd vdd pmos_lvt l=40n nfin=4
Ntdio ntail ntail vss vss nmos_lvt l=40n nfin=4
Ntail1 s1 ntail vss vss nmos_lvt l=40n nfin=2
Ntail2 s2 ntail vss vss nmos_lvt l=40n nfin=2
* Degenerated pair, linear across vmid +- 105 mV
Npair1 vtoi vctrl s1 vss nmos_slvt l=40n nfin=2
Npair2 vdd vref s2 vss nmos_slvt l=40n nfin=2
Rdeg s1 s2 {12e3*rscale}
* Mirror into vring, 6 times the pair current
Nvdio vtoi vtoi vdd vdd pmos_lvt l=40n nfin=2
Nvout vring vtoi vdd vdd pmos_lvt l=40n nfin=12
Nvoff vtoi pdb vdd vdd pmos_lvt l=20n nfin=1

* STAGES
* Inverter n(k) driven by n(k+3): four pseudo-differential stages with the twist closing the loop
Nin0 n0 n3 vss vss nmos_slvt l=40n nfin=8
Nip0 n0 n3 vring vdd pmos_slvt l=40n nfin=12
Nin1 n1 n4 vss vss nmos_slvt l=40n nfin=8
Nip1 n1 n4 vring vdd pmos_slvt l=40n nfin=12
Nin2 n2 n5 vss vss nmos_slvt l=40n nfin=8
Nip2 n2 n5 vring vdd pmos_slvt l=40n nfin=12
Nin3 n3 n6 vss vss nmos_slvt l=40n nfin=8
Nip3 n3 n6 vring vdd pmos_slvt l=40n nfin=12
Nin4 n4 n7 vss vss nmos_slvt l=40n nfin=8
Nip4 n4 n7 vring vdd pmos_slvt l=40n nfin=12
Nin5 n5 n0 vss vss nmos_slvt l=40n nfin=8
Nip5 n5 n0 vring vdd pmos_slvt l=40n nfin=12
Nin6 n6 n1 vss vss nmos_slvt l=40n nfin=8
Nip6 n6 n1 vring vdd pmos_slvt l=40n nfin=12
Nin7 n7 n2 vss vss nmos_slvt l=40n nfin=8
Nip7 n7 n2 vring vdd pmos_slvt l=40n nfin=12

* CROSS-COUPLED PAIRS
Nxn0 n4 n0 vss vss nmos_slvt l=40n nfin=2
Nxp0 n4 n0 vring vdd pmos_slvt l=40n nfin=2
Nxn4 n0 n4 vss vss nmos_slvt l=40n nfin=2
Nxp4 n0 n4 vring vdd pmos_slvt l=40n nfin=2
Nxn1 n5 n1 vss vss nmos_slvt l=40n nfin=2
Nxp1 n5 n1 vring vdd pmos_slvt l=40n nfin=2
Nxn5 n1 n5 vss vss nmos_slvt l=40n nfin=2
Nxp5 n1 n5 vring vdd pmos_slvt l=40n nfin=2
Nxn2 n6 n2 vss vss nmos_slvt l=40n nfin=2
Nxp2 n6 n2 vring vdd pmos_slvt l=40n nfin=2
Nxn6 n2 n6 vss vss nmos_slvt l=40n nfin=2
Nxp6 n2 n6 vring vdd pmos_slvt l=40n nfin=2
Nxn3 n7 n3 vss vss nmos_slvt l=40n nfin=2
Nxp3 n7 n3 vring vdd pmos_slvt l=40n nfin=2
Nxn7 n3 n7 vss vss nmos_slvt l=40n nfin=2
Nxp7 n3 n7 vring vdd pmos_slvt l=40n nfin=2

* DIFFERENTIAL PRESET
* The even loop also latches in common mode (stages 1 and 3 high, 2 and 4 low). Power-down pulls
* n0..n3 low and n4..n7 high so that release always starts from a differential state. Every node
* carries one device of each kind, the unused one held off, to keep the loads equal.
Nfn0 n0 pd vss vss nmos_slvt l=20n nfin=4
Nfp0 n0 vdd vdd vdd pmos_slvt l=20n nfin=4
Nfn1 n1 pd vss vss nmos_slvt l=20n nfin=4
Nfp1 n1 vdd vdd vdd pmos_slvt l=20n nfin=4
Nfn2 n2 pd vss vss nmos_slvt l=20n nfin=4
Nfp2 n2 vdd vdd vdd pmos_slvt l=20n nfin=4
Nfn3 n3 pd vss vss nmos_slvt l=20n nfin=4
Nfp3 n3 vdd vdd vdd pmos_slvt l=20n nfin=4
Nfn4 n4 vss vss vss nmos_slvt l=20n nfin=4
Nfp4 n4 pdb vdd vdd pmos_slvt l=20n nfin=4
Nfn5 n5 vss vss vss nmos_slvt l=20n nfin=4
Nfp5 n5 pdb vdd vdd pmos_slvt l=20n nfin=4
Nfn6 n6 vss vss vss nmos_slvt l=20n nfin=4
Nfp6 n6 pdb vdd vdd pmos_slvt l=20n nfin=4
Nfn7 n7 vss vss vss nmos_slvt l=20n nfin=4
Nfp7 n7 pdb vdd vdd pmos_slvt l=20n nfin=4

* SUPPLY DECOUPLING
Cvring vring vss {50e-15*cscale}

* WIRE LOADS
Cw0 n0 vss {cwire}
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
Cw3 n3 vss {cwire}
Cw4 n4 vss {cwire}
Cw5 n5 vss {cwire}
Cw6 n6 vss {cwire}
Cw7 n7 vss {cwire}
Cwvr vring vss {cwire}
Cwpdb pdb vss {cwire}
Cwpg pgate vss {cwire}
Cwrt rtop vss {cwire}
Cwrf vref vss {cwire}
Cwrb rbot vss {cwire}
Cwnt ntail vss {cwire}
Cws1 s1 vss {cwire}
Cws2 s2 vss {cwire}
Cwvi vtoi vss {cwire}
.ends
