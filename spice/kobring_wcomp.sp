.subckt kobring_wcomp vctrl nbias vmid win_hi win_lo vdd vss

* WINDOW LADDER
* 200 Ohm units (7:3:3:7) hold vmid's source resistance at 1 kOhm for the filter preset
Rl1 vdd vhi {1.4k*rscale}
Rl2 vhi vmid {600*rscale}
Rl3 vmid vlo {600*rscale}
Rl4 vlo vss {1.4k*rscale}
Cw1 vhi vss {cwire}
Cw2 vlo vss {cwire}
Cw3 vmid vss {cwire}

* PMOS TAIL BIAS
Npb1 pcomp nbias vss vss nmos_lvt l=40n nfin=1
Npb2 pcomp pcomp vdd vdd pmos_lvt l=40n nfin=1
Cw4 pcomp vss {cwire}

* HIGH COMPARATOR
* NMOS pair for the upper trip point, cross-coupled loads 5:4 against the diodes set the hysteresis
Nht hs nbias vss vss nmos_lvt l=40n nfin=1
Nhi1 ha vctrl hs vss nmos_lvt l=40n nfin=4
Nhi2 hb vhi hs vss nmos_lvt l=40n nfin=4
Nhd1 ha ha vdd vdd pmos_lvt l=40n nfin=4
Nhd2 hb hb vdd vdd pmos_lvt l=40n nfin=4
Nhx1 ha hb vdd vdd pmos_lvt l=40n nfin=5
Nhx2 hb ha vdd vdd pmos_lvt l=40n nfin=5
Nho1 ho ha vdd vdd pmos_lvt l=40n nfin=2
Nho2 hm hb vdd vdd pmos_lvt l=40n nfin=2
Nho3 hm hm vss vss nmos_lvt l=40n nfin=1
Nho4 ho hm vss vss nmos_lvt l=40n nfin=1
Nhv1 hob ho vdd vdd pmos_lvt l=20n nfin=1
Nhv2 hob ho vss vss nmos_lvt l=20n nfin=1
Nhv3 win_hi hob vdd vdd pmos_lvt l=20n nfin=2
Nhv4 win_hi hob vss vss nmos_lvt l=20n nfin=2
Cw5 hs vss {cwire}
Cw6 ha vss {cwire}
Cw7 hb vss {cwire}
Cw8 ho vss {cwire}
Cw9 hm vss {cwire}
Cw10 hob vss {cwire}

* LOW COMPARATOR
* PMOS pair for the lower trip point, mirrored arrangement of the high comparator
Nlt ls pcomp vdd vdd pmos_lvt l=40n nfin=1
Nli1 la vctrl ls vdd pmos_lvt l=40n nfin=4
Nli2 lb vlo ls vdd pmos_lvt l=40n nfin=4
Nld1 la la vss vss nmos_lvt l=40n nfin=4
Nld2 lb lb vss vss nmos_lvt l=40n nfin=4
Nlx1 la lb vss vss nmos_lvt l=40n nfin=5
Nlx2 lb la vss vss nmos_lvt l=40n nfin=5
Nlo1 lo lb vss vss nmos_lvt l=40n nfin=2
Nlo2 lm la vss vss nmos_lvt l=40n nfin=2
Nlo3 lm lm vdd vdd pmos_lvt l=40n nfin=1
Nlo4 lo lm vdd vdd pmos_lvt l=40n nfin=1
Nlv1 lob lo vdd vdd pmos_lvt l=20n nfin=1
Nlv2 lob lo vss vss nmos_lvt l=20n nfin=1
Nlv3 win_lo lob vdd vdd pmos_lvt l=20n nfin=2
Nlv4 win_lo lob vss vss nmos_lvt l=20n nfin=2
Cw11 ls vss {cwire}
Cw12 la vss {cwire}
Cw13 lb vss {cwire}
Cw14 lo vss {cwire}
Cw15 lm vss {cwire}
Cw16 lob vss {cwire}

.ends kobring_wcomp
