.subckt kobring_ring vctrl pd nbias byp bypb vring n0 n1 n2 n3 n4 n5 n6 n7 vdd vss

* POWER-DOWN LOGIC
* pdb gates the series nmos of the two twist inverters and the V-to-I's switches, about 520 fins
Npdbn pdb pd vss vss nmos_lvt l=20n nfin=24
Npdbp pdb pd vdd vdd pmos_lvt l=20n nfin=24

* FIXED SOURCE REFERENCE
* Two local legs from nbias, each 40 uA into an 8-fin diode at the bias block's density. pref feeds the
* filter and pfast drives the fixed source while the start-up timer's byp is high, because the filter's
* 10 pF takes about 100 ns to charge after power-down. Neither loads the bias block with the capacitor.
Nref_0 pref nbias vss vss nmos_lvt l=40n nfin=4
Nref_1 pref nbias vss vss nmos_lvt l=40n nfin=4
Ndio_0 pref pref vdd vdd pmos_lvt l=40n nfin=4
Ndio_1 pref pref vdd vdd pmos_lvt l=40n nfin=4
Nfref_0 pfast nbias vss vss nmos_lvt l=40n nfin=4
Nfref_1 pfast nbias vss vss nmos_lvt l=40n nfin=4
Nfdio_0 pfast pfast vdd vdd pmos_lvt l=40n nfin=4
Nfdio_1 pfast pfast vdd vdd pmos_lvt l=40n nfin=4

* GATE FILTER
* The fixed source's gate carries only DC in operation. 160 kOhm and 10 pF to vdd give 1.6 us, 1.0 us
* with R and C at 0.8. byp shorts the resistor so that the capacitor is charged when the timer ends.
Rpfilt pref pfilt {160e3*rscale}
Cpfilt pfilt vdd {10e-12*cscale}
Nbypn pref byp pfilt vss nmos_lvt l=20n nfin=8
Nbypp pref bypb pfilt vdd pmos_lvt l=20n nfin=8

* GATE SELECT
* pfast while byp is high, the filter after
Nseln pfilt bypb psel vss nmos_lvt l=20n nfin=2
Nselp pfilt byp psel vdd pmos_lvt l=20n nfin=2
Nfstn pfast byp psel vss nmos_lvt l=20n nfin=2
Nfstp pfast bypb psel vdd pmos_lvt l=20n nfin=2

* LOCAL BIAS COPY
* pgate follows psel through a transmission gate and is pulled to vdd in power-down, which turns
* off the fixed source. Ngoff is rvt at l=40n, because its leakage at 125 C passes through Rpfilt.
Ngatn psel pdb pgate vss nmos_lvt l=20n nfin=2
Ngatp psel pd pgate vdd pmos_lvt l=20n nfin=2
Ngoff pgate pdb vdd vdd pmos_rvt l=40n nfin=2

* FIXED SUPPLY CURRENT
* 60 fins against the 8-fin diode at 40 uA, in 20 instances so that their offsets average
Nfix_0 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_1 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_2 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_3 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_4 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_5 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_6 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_7 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_8 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_9 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_10 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_11 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_12 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_13 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_14 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_15 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_16 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_17 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_18 vring pgate vdd vdd pmos_lvt l=40n nfin=3
Nfix_19 vring pgate vdd vdd pmos_lvt l=40n nfin=3

* V-TO-I
* A source-degenerated slvt device from vctrl. Nvsw opens its source in power-down, so that Nvoff
* can lift vtoi to vdd; its on-resistance is 6 to 7% of Rvdeg. Nvsx then holds the open source at vdd,
* because held by leakage alone it stopped the operating point at node vctrl. The mirror runs at a low current
* density so that its output stays saturated at the top of the window.
* The input side runs at a fifth of the output current (96 diode fins against 512). The noise of Nvin,
* Rvdeg and the diode reaches vring in proportion to that ratio at a given gain, and at 21 times it
* carried most of the supply noise that the filters left.
Nvin_0 vtoi vctrl sx vss nmos_slvt l=40n nfin=16
Nvin_1 vtoi vctrl sx vss nmos_slvt l=40n nfin=16
Nvin_2 vtoi vctrl sx vss nmos_slvt l=40n nfin=16
Nvin_3 vtoi vctrl sx vss nmos_slvt l=40n nfin=16
Rvdeg sx sw {625*rscale}
Nvsw sw pdb vss vss nmos_lvt l=20n nfin=128
Nvdio_0 vtoi vtoi vdd vdd pmos_lvt l=40n nfin=24
Nvdio_1 vtoi vtoi vdd vdd pmos_lvt l=40n nfin=24
Nvdio_2 vtoi vtoi vdd vdd pmos_lvt l=40n nfin=24
Nvdio_3 vtoi vtoi vdd vdd pmos_lvt l=40n nfin=24
Nvoff vtoi pdb vdd vdd pmos_lvt l=20n nfin=8
Nvsx sx pdb vdd vdd pmos_lvt l=20n nfin=4
* output in 32 instances of 16 fins
Nvout_0 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_1 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_2 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_3 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_4 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_5 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_6 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_7 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_8 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_9 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_10 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_11 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_12 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_13 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_14 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_15 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_16 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_17 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_18 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_19 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_20 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_21 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_22 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_23 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_24 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_25 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_26 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_27 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_28 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_29 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_30 vring vtoi vdd vdd pmos_lvt l=40n nfin=16
Nvout_31 vring vtoi vdd vdd pmos_lvt l=40n nfin=16

* STAGES
* n(k) is driven by n(k+3), so the twist closes the loop. Every inverter reaches vss and vring through
* series devices of its own fins at l=20n. Those of the twist inverters (n0 from n3, n4 from n7) open in
* power-down, which opens the loop; the other six are always on, so delays and loads stay equal. Each
* device is 8 instances to average their threshold offsets.
* n0 from n3, tri-state in power-down
Nin0_0 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nin0_1 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nin0_2 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nin0_3 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nin0_4 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nin0_5 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nin0_6 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nin0_7 n0 n3 sn0 vss nmos_slvt l=40n nfin=24
Nip0_0 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nip0_1 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nip0_2 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nip0_3 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nip0_4 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nip0_5 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nip0_6 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nip0_7 n0 n3 sp0 vdd pmos_slvt l=40n nfin=36
Nsn0_0 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsn0_1 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsn0_2 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsn0_3 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsn0_4 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsn0_5 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsn0_6 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsn0_7 sn0 pdb vss vss nmos_slvt l=20n nfin=24
Nsp0_0 sp0 pd vring vdd pmos_slvt l=20n nfin=36
Nsp0_1 sp0 pd vring vdd pmos_slvt l=20n nfin=36
Nsp0_2 sp0 pd vring vdd pmos_slvt l=20n nfin=36
Nsp0_3 sp0 pd vring vdd pmos_slvt l=20n nfin=36
Nsp0_4 sp0 pd vring vdd pmos_slvt l=20n nfin=36
Nsp0_5 sp0 pd vring vdd pmos_slvt l=20n nfin=36
Nsp0_6 sp0 pd vring vdd pmos_slvt l=20n nfin=36
Nsp0_7 sp0 pd vring vdd pmos_slvt l=20n nfin=36
* n1 from n4
Nin1_0 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nin1_1 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nin1_2 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nin1_3 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nin1_4 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nin1_5 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nin1_6 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nin1_7 n1 n4 sn1 vss nmos_slvt l=40n nfin=24
Nip1_0 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nip1_1 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nip1_2 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nip1_3 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nip1_4 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nip1_5 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nip1_6 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nip1_7 n1 n4 sp1 vdd pmos_slvt l=40n nfin=36
Nsn1_0 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsn1_1 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsn1_2 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsn1_3 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsn1_4 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsn1_5 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsn1_6 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsn1_7 sn1 vdd vss vss nmos_slvt l=20n nfin=24
Nsp1_0 sp1 vss vring vdd pmos_slvt l=20n nfin=36
Nsp1_1 sp1 vss vring vdd pmos_slvt l=20n nfin=36
Nsp1_2 sp1 vss vring vdd pmos_slvt l=20n nfin=36
Nsp1_3 sp1 vss vring vdd pmos_slvt l=20n nfin=36
Nsp1_4 sp1 vss vring vdd pmos_slvt l=20n nfin=36
Nsp1_5 sp1 vss vring vdd pmos_slvt l=20n nfin=36
Nsp1_6 sp1 vss vring vdd pmos_slvt l=20n nfin=36
Nsp1_7 sp1 vss vring vdd pmos_slvt l=20n nfin=36
* n2 from n5
Nin2_0 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nin2_1 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nin2_2 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nin2_3 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nin2_4 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nin2_5 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nin2_6 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nin2_7 n2 n5 sn2 vss nmos_slvt l=40n nfin=24
Nip2_0 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nip2_1 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nip2_2 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nip2_3 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nip2_4 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nip2_5 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nip2_6 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nip2_7 n2 n5 sp2 vdd pmos_slvt l=40n nfin=36
Nsn2_0 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsn2_1 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsn2_2 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsn2_3 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsn2_4 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsn2_5 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsn2_6 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsn2_7 sn2 vdd vss vss nmos_slvt l=20n nfin=24
Nsp2_0 sp2 vss vring vdd pmos_slvt l=20n nfin=36
Nsp2_1 sp2 vss vring vdd pmos_slvt l=20n nfin=36
Nsp2_2 sp2 vss vring vdd pmos_slvt l=20n nfin=36
Nsp2_3 sp2 vss vring vdd pmos_slvt l=20n nfin=36
Nsp2_4 sp2 vss vring vdd pmos_slvt l=20n nfin=36
Nsp2_5 sp2 vss vring vdd pmos_slvt l=20n nfin=36
Nsp2_6 sp2 vss vring vdd pmos_slvt l=20n nfin=36
Nsp2_7 sp2 vss vring vdd pmos_slvt l=20n nfin=36
* n3 from n6
Nin3_0 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nin3_1 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nin3_2 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nin3_3 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nin3_4 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nin3_5 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nin3_6 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nin3_7 n3 n6 sn3 vss nmos_slvt l=40n nfin=24
Nip3_0 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nip3_1 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nip3_2 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nip3_3 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nip3_4 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nip3_5 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nip3_6 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nip3_7 n3 n6 sp3 vdd pmos_slvt l=40n nfin=36
Nsn3_0 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsn3_1 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsn3_2 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsn3_3 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsn3_4 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsn3_5 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsn3_6 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsn3_7 sn3 vdd vss vss nmos_slvt l=20n nfin=24
Nsp3_0 sp3 vss vring vdd pmos_slvt l=20n nfin=36
Nsp3_1 sp3 vss vring vdd pmos_slvt l=20n nfin=36
Nsp3_2 sp3 vss vring vdd pmos_slvt l=20n nfin=36
Nsp3_3 sp3 vss vring vdd pmos_slvt l=20n nfin=36
Nsp3_4 sp3 vss vring vdd pmos_slvt l=20n nfin=36
Nsp3_5 sp3 vss vring vdd pmos_slvt l=20n nfin=36
Nsp3_6 sp3 vss vring vdd pmos_slvt l=20n nfin=36
Nsp3_7 sp3 vss vring vdd pmos_slvt l=20n nfin=36
* n4 from n7, tri-state in power-down
Nin4_0 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nin4_1 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nin4_2 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nin4_3 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nin4_4 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nin4_5 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nin4_6 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nin4_7 n4 n7 sn4 vss nmos_slvt l=40n nfin=24
Nip4_0 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nip4_1 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nip4_2 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nip4_3 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nip4_4 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nip4_5 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nip4_6 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nip4_7 n4 n7 sp4 vdd pmos_slvt l=40n nfin=36
Nsn4_0 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsn4_1 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsn4_2 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsn4_3 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsn4_4 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsn4_5 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsn4_6 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsn4_7 sn4 pdb vss vss nmos_slvt l=20n nfin=24
Nsp4_0 sp4 pd vring vdd pmos_slvt l=20n nfin=36
Nsp4_1 sp4 pd vring vdd pmos_slvt l=20n nfin=36
Nsp4_2 sp4 pd vring vdd pmos_slvt l=20n nfin=36
Nsp4_3 sp4 pd vring vdd pmos_slvt l=20n nfin=36
Nsp4_4 sp4 pd vring vdd pmos_slvt l=20n nfin=36
Nsp4_5 sp4 pd vring vdd pmos_slvt l=20n nfin=36
Nsp4_6 sp4 pd vring vdd pmos_slvt l=20n nfin=36
Nsp4_7 sp4 pd vring vdd pmos_slvt l=20n nfin=36
* n5 from n0
Nin5_0 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nin5_1 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nin5_2 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nin5_3 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nin5_4 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nin5_5 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nin5_6 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nin5_7 n5 n0 sn5 vss nmos_slvt l=40n nfin=24
Nip5_0 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nip5_1 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nip5_2 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nip5_3 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nip5_4 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nip5_5 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nip5_6 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nip5_7 n5 n0 sp5 vdd pmos_slvt l=40n nfin=36
Nsn5_0 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsn5_1 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsn5_2 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsn5_3 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsn5_4 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsn5_5 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsn5_6 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsn5_7 sn5 vdd vss vss nmos_slvt l=20n nfin=24
Nsp5_0 sp5 vss vring vdd pmos_slvt l=20n nfin=36
Nsp5_1 sp5 vss vring vdd pmos_slvt l=20n nfin=36
Nsp5_2 sp5 vss vring vdd pmos_slvt l=20n nfin=36
Nsp5_3 sp5 vss vring vdd pmos_slvt l=20n nfin=36
Nsp5_4 sp5 vss vring vdd pmos_slvt l=20n nfin=36
Nsp5_5 sp5 vss vring vdd pmos_slvt l=20n nfin=36
Nsp5_6 sp5 vss vring vdd pmos_slvt l=20n nfin=36
Nsp5_7 sp5 vss vring vdd pmos_slvt l=20n nfin=36
* n6 from n1
Nin6_0 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nin6_1 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nin6_2 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nin6_3 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nin6_4 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nin6_5 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nin6_6 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nin6_7 n6 n1 sn6 vss nmos_slvt l=40n nfin=24
Nip6_0 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nip6_1 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nip6_2 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nip6_3 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nip6_4 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nip6_5 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nip6_6 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nip6_7 n6 n1 sp6 vdd pmos_slvt l=40n nfin=36
Nsn6_0 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsn6_1 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsn6_2 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsn6_3 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsn6_4 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsn6_5 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsn6_6 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsn6_7 sn6 vdd vss vss nmos_slvt l=20n nfin=24
Nsp6_0 sp6 vss vring vdd pmos_slvt l=20n nfin=36
Nsp6_1 sp6 vss vring vdd pmos_slvt l=20n nfin=36
Nsp6_2 sp6 vss vring vdd pmos_slvt l=20n nfin=36
Nsp6_3 sp6 vss vring vdd pmos_slvt l=20n nfin=36
Nsp6_4 sp6 vss vring vdd pmos_slvt l=20n nfin=36
Nsp6_5 sp6 vss vring vdd pmos_slvt l=20n nfin=36
Nsp6_6 sp6 vss vring vdd pmos_slvt l=20n nfin=36
Nsp6_7 sp6 vss vring vdd pmos_slvt l=20n nfin=36
* n7 from n2
Nin7_0 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nin7_1 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nin7_2 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nin7_3 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nin7_4 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nin7_5 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nin7_6 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nin7_7 n7 n2 sn7 vss nmos_slvt l=40n nfin=24
Nip7_0 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nip7_1 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nip7_2 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nip7_3 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nip7_4 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nip7_5 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nip7_6 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nip7_7 n7 n2 sp7 vdd pmos_slvt l=40n nfin=36
Nsn7_0 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsn7_1 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsn7_2 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsn7_3 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsn7_4 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsn7_5 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsn7_6 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsn7_7 sn7 vdd vss vss nmos_slvt l=20n nfin=24
Nsp7_0 sp7 vss vring vdd pmos_slvt l=20n nfin=36
Nsp7_1 sp7 vss vring vdd pmos_slvt l=20n nfin=36
Nsp7_2 sp7 vss vring vdd pmos_slvt l=20n nfin=36
Nsp7_3 sp7 vss vring vdd pmos_slvt l=20n nfin=36
Nsp7_4 sp7 vss vring vdd pmos_slvt l=20n nfin=36
Nsp7_5 sp7 vss vring vdd pmos_slvt l=20n nfin=36
Nsp7_6 sp7 vss vring vdd pmos_slvt l=20n nfin=36
Nsp7_7 sp7 vss vring vdd pmos_slvt l=20n nfin=36

* CROSS-COUPLED PAIRS
* gx/gm 0.24 at tt, ss 125 C and ff -40 C, over the 0.146 that the ring needs to leave its
* common-mode latch (ring notes, Latch condition)
Nxn0_0 n4 n0 vss vss nmos_slvt l=40n nfin=21
Nxn0_1 n4 n0 vss vss nmos_slvt l=40n nfin=21
Nxp0_0 n4 n0 vring vdd pmos_slvt l=40n nfin=32
Nxp0_1 n4 n0 vring vdd pmos_slvt l=40n nfin=32
Nxn1_0 n5 n1 vss vss nmos_slvt l=40n nfin=21
Nxn1_1 n5 n1 vss vss nmos_slvt l=40n nfin=21
Nxp1_0 n5 n1 vring vdd pmos_slvt l=40n nfin=32
Nxp1_1 n5 n1 vring vdd pmos_slvt l=40n nfin=32
Nxn2_0 n6 n2 vss vss nmos_slvt l=40n nfin=21
Nxn2_1 n6 n2 vss vss nmos_slvt l=40n nfin=21
Nxp2_0 n6 n2 vring vdd pmos_slvt l=40n nfin=32
Nxp2_1 n6 n2 vring vdd pmos_slvt l=40n nfin=32
Nxn3_0 n7 n3 vss vss nmos_slvt l=40n nfin=21
Nxn3_1 n7 n3 vss vss nmos_slvt l=40n nfin=21
Nxp3_0 n7 n3 vring vdd pmos_slvt l=40n nfin=32
Nxp3_1 n7 n3 vring vdd pmos_slvt l=40n nfin=32
Nxn4_0 n0 n4 vss vss nmos_slvt l=40n nfin=21
Nxn4_1 n0 n4 vss vss nmos_slvt l=40n nfin=21
Nxp4_0 n0 n4 vring vdd pmos_slvt l=40n nfin=32
Nxp4_1 n0 n4 vring vdd pmos_slvt l=40n nfin=32
Nxn5_0 n1 n5 vss vss nmos_slvt l=40n nfin=21
Nxn5_1 n1 n5 vss vss nmos_slvt l=40n nfin=21
Nxp5_0 n1 n5 vring vdd pmos_slvt l=40n nfin=32
Nxp5_1 n1 n5 vring vdd pmos_slvt l=40n nfin=32
Nxn6_0 n2 n6 vss vss nmos_slvt l=40n nfin=21
Nxn6_1 n2 n6 vss vss nmos_slvt l=40n nfin=21
Nxp6_0 n2 n6 vring vdd pmos_slvt l=40n nfin=32
Nxp6_1 n2 n6 vring vdd pmos_slvt l=40n nfin=32
Nxn7_0 n3 n7 vss vss nmos_slvt l=40n nfin=21
Nxn7_1 n3 n7 vss vss nmos_slvt l=40n nfin=21
Nxp7_0 n3 n7 vring vdd pmos_slvt l=40n nfin=32
Nxp7_1 n3 n7 vring vdd pmos_slvt l=40n nfin=32

* PRESET
* With the loop open, power-down pulls n0..n3 low and n4..n7 high, which is the state the two chains
* settle into, so no preset device meets a stage inverter. Every node carries one device of each kind,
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
Cwpref pref vss {cwire}
Cwpfast pfast vss {cwire}
Cwpsel psel vss {cwire}
Cwpfilt pfilt vss {cwire}
Cwn0 n0 vss {cwire}
Cwn1 n1 vss {cwire}
Cwn2 n2 vss {cwire}
Cwn3 n3 vss {cwire}
Cwn4 n4 vss {cwire}
Cwn5 n5 vss {cwire}
Cwn6 n6 vss {cwire}
Cwn7 n7 vss {cwire}
Cwsn0 sn0 vss {cwire}
Cwsp0 sp0 vss {cwire}
Cwsn1 sn1 vss {cwire}
Cwsp1 sp1 vss {cwire}
Cwsn2 sn2 vss {cwire}
Cwsp2 sp2 vss {cwire}
Cwsn3 sn3 vss {cwire}
Cwsp3 sp3 vss {cwire}
Cwsn4 sn4 vss {cwire}
Cwsp4 sp4 vss {cwire}
Cwsn5 sn5 vss {cwire}
Cwsp5 sp5 vss {cwire}
Cwsn6 sn6 vss {cwire}
Cwsp6 sp6 vss {cwire}
Cwsn7 sn7 vss {cwire}
Cwsp7 sp7 vss {cwire}
Cwvring vring vss {cwire}
Cwpdb pdb vss {cwire}
Cwpgate pgate vss {cwire}
Cwvtoi vtoi vss {cwire}
Cwsx sx vss {cwire}
Cwsw sw vss {cwire}
.ends
