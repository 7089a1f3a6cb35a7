.subckt kobring_cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 cp_en vctrl icp_ref vdd vss

* REFERENCE
* Diode of four units for the current sunk at icp_ref by kobring_bias. Its drain goes through copies of an
* enable and a steering switch, so that it sits near the sources' drain voltage at vmid. Without them the
* mirror gave 80% of its ratio at ss and 125 C with R at 0.8, where the sources run out of headroom.
Nref_0 rx1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nref_1 rx1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nref_2 rx1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nref_3 rx1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nrx1 rx2 vss rx1 vdd pmos_lvt l=20n nfin=4
Nrx2 icp_ref vss rx2 vdd pmos_slvt l=20n nfin=2
Cw0 icp_ref vss {cwire}
Cw40 rx1 vss {cwire}
Cw41 rx2 vss {cwire}

* BIT ENABLES
Ncen1 cen cp_en vdd vdd pmos_lvt l=20n nfin=1
Ncen2 cen cp_en vss vss nmos_lvt l=20n nfin=1
Cw1 cen vss {cwire}
Nna0a enb0 icp0 vdd vdd pmos_lvt l=20n nfin=1
Nna0b enb0 cp_en vdd vdd pmos_lvt l=20n nfin=1
Nna0c enb0 icp0 mid0 vss nmos_lvt l=20n nfin=1
Nna0d mid0 cp_en vss vss nmos_lvt l=20n nfin=1
Nni0a en0 enb0 vdd vdd pmos_lvt l=20n nfin=1
Nni0b en0 enb0 vss vss nmos_lvt l=20n nfin=1
Cw2 enb0 vss {cwire}
Cw3 en0 vss {cwire}
Cw4 mid0 vss {cwire}
Nna1a enb1 icp1 vdd vdd pmos_lvt l=20n nfin=1
Nna1b enb1 cp_en vdd vdd pmos_lvt l=20n nfin=1
Nna1c enb1 icp1 mid1 vss nmos_lvt l=20n nfin=1
Nna1d mid1 cp_en vss vss nmos_lvt l=20n nfin=1
Nni1a en1 enb1 vdd vdd pmos_lvt l=20n nfin=1
Nni1b en1 enb1 vss vss nmos_lvt l=20n nfin=1
Cw5 enb1 vss {cwire}
Cw6 en1 vss {cwire}
Cw7 mid1 vss {cwire}
Nna2a enb2 icp2 vdd vdd pmos_lvt l=20n nfin=1
Nna2b enb2 cp_en vdd vdd pmos_lvt l=20n nfin=1
Nna2c enb2 icp2 mid2 vss nmos_lvt l=20n nfin=1
Nna2d mid2 cp_en vss vss nmos_lvt l=20n nfin=1
Nni2a en2 enb2 vdd vdd pmos_lvt l=20n nfin=1
Nni2b en2 enb2 vss vss nmos_lvt l=20n nfin=1
Cw8 enb2 vss {cwire}
Cw9 en2 vss {cwire}
Cw10 mid2 vss {cwire}
Nna3a enb3 icp3 vdd vdd pmos_lvt l=20n nfin=1
Nna3b enb3 cp_en vdd vdd pmos_lvt l=20n nfin=1
Nna3c enb3 icp3 mid3 vss nmos_lvt l=20n nfin=1
Nna3d mid3 cp_en vss vss nmos_lvt l=20n nfin=1
Nni3a en3 enb3 vdd vdd pmos_lvt l=20n nfin=1
Nni3b en3 enb3 vss vss nmos_lvt l=20n nfin=1
Cw11 enb3 vss {cwire}
Cw12 en3 vss {cwire}
Cw13 mid3 vss {cwire}
Nna4a enb4 icp4 vdd vdd pmos_lvt l=20n nfin=1
Nna4b enb4 cp_en vdd vdd pmos_lvt l=20n nfin=1
Nna4c enb4 icp4 mid4 vss nmos_lvt l=20n nfin=1
Nna4d mid4 cp_en vss vss nmos_lvt l=20n nfin=1
Nni4a en4 enb4 vdd vdd pmos_lvt l=20n nfin=1
Nni4b en4 enb4 vss vss nmos_lvt l=20n nfin=1
Cw14 enb4 vss {cwire}
Cw15 en4 vss {cwire}
Cw16 mid4 vss {cwire}

* UP SOURCES
* binary groups of 2.5 uA units, one two-fin instance a unit
Nus0_0 us0 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nue0 pu enb0 us0 vdd pmos_lvt l=20n nfin=1
Cw17 us0 vss {cwire}
Nus1_0 us1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus1_1 us1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nue1 pu enb1 us1 vdd pmos_lvt l=20n nfin=2
Cw18 us1 vss {cwire}
Nus2_0 us2 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus2_1 us2 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus2_2 us2 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus2_3 us2 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nue2 pu enb2 us2 vdd pmos_lvt l=20n nfin=4
Cw19 us2 vss {cwire}
Nus3_0 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus3_1 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus3_2 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus3_3 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus3_4 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus3_5 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus3_6 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus3_7 us3 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nue3 pu enb3 us3 vdd pmos_lvt l=20n nfin=8
Cw20 us3 vss {cwire}
Nus4_0 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_1 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_2 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_3 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_4 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_5 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_6 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_7 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_8 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_9 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_10 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_11 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_12 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_13 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_14 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nus4_15 us4 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nue4 pu enb4 us4 vdd pmos_lvt l=20n nfin=16
Cw21 us4 vss {cwire}

* DOWN SINKS
* gate set by the replica amplifier, so a unit sinks what an up unit sources at vctrl
Nds0_0 ds0 ndn vss vss nmos_lvt l=40n nfin=2
Nde0 nd en0 ds0 vss nmos_lvt l=20n nfin=1
Cw22 ds0 vss {cwire}
Nds1_0 ds1 ndn vss vss nmos_lvt l=40n nfin=2
Nds1_1 ds1 ndn vss vss nmos_lvt l=40n nfin=2
Nde1 nd en1 ds1 vss nmos_lvt l=20n nfin=2
Cw23 ds1 vss {cwire}
Nds2_0 ds2 ndn vss vss nmos_lvt l=40n nfin=2
Nds2_1 ds2 ndn vss vss nmos_lvt l=40n nfin=2
Nds2_2 ds2 ndn vss vss nmos_lvt l=40n nfin=2
Nds2_3 ds2 ndn vss vss nmos_lvt l=40n nfin=2
Nde2 nd en2 ds2 vss nmos_lvt l=20n nfin=4
Cw24 ds2 vss {cwire}
Nds3_0 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nds3_1 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nds3_2 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nds3_3 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nds3_4 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nds3_5 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nds3_6 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nds3_7 ds3 ndn vss vss nmos_lvt l=40n nfin=2
Nde3 nd en3 ds3 vss nmos_lvt l=20n nfin=8
Cw25 ds3 vss {cwire}
Nds4_0 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_1 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_2 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_3 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_4 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_5 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_6 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_7 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_8 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_9 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_10 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_11 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_12 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_13 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_14 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nds4_15 ds4 ndn vss vss nmos_lvt l=40n nfin=2
Nde4 nd en4 ds4 vss nmos_lvt l=20n nfin=16
Cw26 ds4 vss {cwire}

* STEERING
* slvt up switches, so that they still close fast with vctrl low at ff and -40 C
Nsu1 vctrl upb pu vdd pmos_slvt l=20n nfin=8
Nsu2 dummy up pu vdd pmos_slvt l=20n nfin=8
Nsd1 vctrl dn nd vss nmos_lvt l=20n nfin=8
Nsd2 dummy dnb nd vss nmos_lvt l=20n nfin=8
Cw27 pu vss {cwire}
Cw28 nd vss {cwire}
Cw29 dummy vss {cwire}

* REPLICA BRANCH
* five units with switches held on at the density of the main path at icp = 20, steering included
Nrp1_0 rp1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nrp1_1 rp1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nrp1_2 rp1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nrp1_3 rp1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nrp1_4 rp1 icp_ref vdd vdd pmos_lvt l=40n nfin=2
Nrp2 rp2 vss rp1 vdd pmos_lvt l=20n nfin=5
Nrp3 vrep vss rp2 vdd pmos_slvt l=20n nfin=2
Nrn3 vrep vdd rn2 vss nmos_lvt l=20n nfin=2
Nrn2 rn2 vdd rn1 vss nmos_lvt l=20n nfin=5
Nrn1_0 rn1 ndn vss vss nmos_lvt l=40n nfin=2
Nrn1_1 rn1 ndn vss vss nmos_lvt l=40n nfin=2
Nrn1_2 rn1 ndn vss vss nmos_lvt l=40n nfin=2
Nrn1_3 rn1 ndn vss vss nmos_lvt l=40n nfin=2
Nrn1_4 rn1 ndn vss vss nmos_lvt l=40n nfin=2
Cw30 rp1 vss {cwire}
Cw31 rp2 vss {cwire}
Cw32 vrep vss {cwire}
Cw33 rn1 vss {cwire}
Cw34 rn2 vss {cwire}

* REPLICA AMPLIFIER
* SLVT inputs for headroom at the top of the window, load at the sink density to cancel the systematic offset
Nrt rtail icp_ref vdd vdd pmos_lvt l=40n nfin=8
Nri1 ndn vctrl rtail vdd pmos_slvt l=40n nfin=4
Nri2 rdiode vrep rtail vdd pmos_slvt l=40n nfin=4
Nrl1 ndn rdiode vss vss nmos_lvt l=40n nfin=4
Nrl2 rdiode rdiode vss vss nmos_lvt l=40n nfin=4
Crep ndn vss {1p*cscale}
Cw35 rtail vss {cwire}
Cw36 rdiode vss {cwire}
Cw37 ndn vss {cwire}

* DUMMY BUFFER
Nbt btail icp_ref vdd vdd pmos_lvt l=40n nfin=8
Nbi1 dummy dummy btail vdd pmos_slvt l=40n nfin=4
Nbi2 bdiode vctrl btail vdd pmos_slvt l=40n nfin=4
Nbl1 dummy bdiode vss vss nmos_lvt l=40n nfin=4
Nbl2 bdiode bdiode vss vss nmos_lvt l=40n nfin=4
Cw38 btail vss {cwire}
Cw39 bdiode vss {cwire}

.ends kobring_cp
