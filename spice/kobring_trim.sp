.subckt kobring_trim therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin4 bin3 bin2 bin1 bin0 iout nbias vdd vss

* REFERENCE
* 5 uA from nbias through a resistor of the branches' kind, so the DAC current follows the bias
* and not the resistor spread
Nrefn pref nbias vss vss nmos_lvt l=40n nfin=1
Nrefd pref pref vdd vdd pmos_lvt l=40n nfin=1
Nrefp vset pref vdd vdd pmos_lvt l=40n nfin=1
Rset vset vss {30e3*rscale}

* SUM NODE REGULATOR
* Two stages, so that outA can rise close to vdd at the lowest codes. A single stage stopped about
* 0.2 V below vdd there, the sum node rose 10 mV above vset and the first steps grew to 1.7 LSB.
NtailA tailA pref vdd vdd pmos_lvt l=40n nfin=1
NinA dioA vset tailA vdd pmos_lvt l=80n nfin=2
NrefA firstA sum tailA vdd pmos_lvt l=80n nfin=2
NdioA dioA dioA vss vss nmos_lvt l=80n nfin=1
NmirA firstA dioA vss vss nmos_lvt l=80n nfin=1
NsecA outA firstA vss vss nmos_lvt l=80n nfin=8
NldA outA pref vdd vdd pmos_lvt l=40n nfin=1
CcompA outA firstA {300e-15*cscale}
Nsource sum outA vdd vdd pmos_lvt l=80n nfin=16

* POWER-DOWN
* nbias is clamped to vss while the IP is powered down. The sensor then releases sleepb low, which
* pulls outA to vdd, because the regulator alone would leave the output mirror fully on.
Nsense awake nbias vss vss nmos_lvt l=20n nfin=4
Nsenp awake vss vdd vdd pmos_rvt l=200n nfin=1
Nslpn sleepb awake vss vss nmos_lvt l=20n nfin=1
Nslpp sleepb awake vdd vdd pmos_lvt l=20n nfin=1
Nhold outA sleepb vdd vdd pmos_lvt l=20n nfin=8

* OUTPUT
* 35 times the DAC current into the ring supply, in 16 instances so that their offsets average. The
* mirror is long because its two drains sit at different voltages, and near code 0 that made the first
* steps twice the LSB.
Nout_0 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_1 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_2 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_3 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_4 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_5 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_6 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_7 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_8 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_9 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_10 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_11 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_12 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_13 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_14 iout outA vdd vdd pmos_lvt l=80n nfin=35
Nout_15 iout outA vdd vdd pmos_lvt l=80n nfin=35

* THERMOMETER BRANCHES
* 150 kOhm each, 1 uA at the 0.15 V sum node. The switches are rvt at l=40n, because the
* leakage of lvt or shorter switches at 125 C made the carry into bin4 1.7 LSB.
* BASE CURRENT
* Four branches always on, so the regulator and the output mirror never run near zero current
Rbase sum tbase {37.5e3*rscale}
Nbase tbase vdd vss vss nmos_rvt l=40n nfin=32

Rt0 sum t0 {150e3*rscale}
Nt0 t0 therm0 vss vss nmos_rvt l=40n nfin=8
Rt1 sum t1 {150e3*rscale}
Nt1 t1 therm1 vss vss nmos_rvt l=40n nfin=8
Rt2 sum t2 {150e3*rscale}
Nt2 t2 therm2 vss vss nmos_rvt l=40n nfin=8
Rt3 sum t3 {150e3*rscale}
Nt3 t3 therm3 vss vss nmos_rvt l=40n nfin=8
Rt4 sum t4 {150e3*rscale}
Nt4 t4 therm4 vss vss nmos_rvt l=40n nfin=8
Rt5 sum t5 {150e3*rscale}
Nt5 t5 therm5 vss vss nmos_rvt l=40n nfin=8
Rt6 sum t6 {150e3*rscale}
Nt6 t6 therm6 vss vss nmos_rvt l=40n nfin=8
Rt7 sum t7 {150e3*rscale}
Nt7 t7 therm7 vss vss nmos_rvt l=40n nfin=8
Rt8 sum t8 {150e3*rscale}
Nt8 t8 therm8 vss vss nmos_rvt l=40n nfin=8
Rt9 sum t9 {150e3*rscale}
Nt9 t9 therm9 vss vss nmos_rvt l=40n nfin=8
Rt10 sum t10 {150e3*rscale}
Nt10 t10 therm10 vss vss nmos_rvt l=40n nfin=8
Rt11 sum t11 {150e3*rscale}
Nt11 t11 therm11 vss vss nmos_rvt l=40n nfin=8
Rt12 sum t12 {150e3*rscale}
Nt12 t12 therm12 vss vss nmos_rvt l=40n nfin=8
Rt13 sum t13 {150e3*rscale}
Nt13 t13 therm13 vss vss nmos_rvt l=40n nfin=8
Rt14 sum t14 {150e3*rscale}
Nt14 t14 therm14 vss vss nmos_rvt l=40n nfin=8
Rt15 sum t15 {150e3*rscale}
Nt15 t15 therm15 vss vss nmos_rvt l=40n nfin=8
Rt16 sum t16 {150e3*rscale}
Nt16 t16 therm16 vss vss nmos_rvt l=40n nfin=8
Rt17 sum t17 {150e3*rscale}
Nt17 t17 therm17 vss vss nmos_rvt l=40n nfin=8
Rt18 sum t18 {150e3*rscale}
Nt18 t18 therm18 vss vss nmos_rvt l=40n nfin=8
Rt19 sum t19 {150e3*rscale}
Nt19 t19 therm19 vss vss nmos_rvt l=40n nfin=8
Rt20 sum t20 {150e3*rscale}
Nt20 t20 therm20 vss vss nmos_rvt l=40n nfin=8
Rt21 sum t21 {150e3*rscale}
Nt21 t21 therm21 vss vss nmos_rvt l=40n nfin=8
Rt22 sum t22 {150e3*rscale}
Nt22 t22 therm22 vss vss nmos_rvt l=40n nfin=8
Rt23 sum t23 {150e3*rscale}
Nt23 t23 therm23 vss vss nmos_rvt l=40n nfin=8
Rt24 sum t24 {150e3*rscale}
Nt24 t24 therm24 vss vss nmos_rvt l=40n nfin=8
Rt25 sum t25 {150e3*rscale}
Nt25 t25 therm25 vss vss nmos_rvt l=40n nfin=8
Rt26 sum t26 {150e3*rscale}
Nt26 t26 therm26 vss vss nmos_rvt l=40n nfin=8
Rt27 sum t27 {150e3*rscale}
Nt27 t27 therm27 vss vss nmos_rvt l=40n nfin=8
Rt28 sum t28 {150e3*rscale}
Nt28 t28 therm28 vss vss nmos_rvt l=40n nfin=8
Rt29 sum t29 {150e3*rscale}
Nt29 t29 therm29 vss vss nmos_rvt l=40n nfin=8
Rt30 sum t30 {150e3*rscale}
Nt30 t30 therm30 vss vss nmos_rvt l=40n nfin=8

* BINARY BRANCHES
* Binary-weighted resistors from the sum node to vss. Each branch sees only the regulated sum node,
* because an R-2R ladder steered between two regulated nodes turns their offset into a weight error
* of up to 16 times at the LSB. Switch fins scale with the branch conductance down to one fin.
Rb0 sum y0 {4.8e6*rscale}
Nb0 y0 bin0 vss vss nmos_rvt l=40n nfin=1
Rb1 sum y1 {2.4e6*rscale}
Nb1 y1 bin1 vss vss nmos_rvt l=40n nfin=1
Rb2 sum y2 {1.2e6*rscale}
Nb2 y2 bin2 vss vss nmos_rvt l=40n nfin=2
Rb3 sum y3 {600e3*rscale}
Nb3 y3 bin3 vss vss nmos_rvt l=40n nfin=4
Rb4 sum y4 {300e3*rscale}
Nb4 y4 bin4 vss vss nmos_rvt l=40n nfin=4

* WIRE LOADS
Cwpref pref vss {cwire}
Cwvset vset vss {cwire}
CwtailA tailA vss {cwire}
CwoutA outA vss {cwire}
CwdioA dioA vss {cwire}
CwfirstA firstA vss {cwire}
Cwsum sum vss {cwire}
Cwtbase tbase vss {cwire}
Cwawake awake vss {cwire}
Cwsleepb sleepb vss {cwire}
Cwt0 t0 vss {cwire}
Cwt1 t1 vss {cwire}
Cwt2 t2 vss {cwire}
Cwt3 t3 vss {cwire}
Cwt4 t4 vss {cwire}
Cwt5 t5 vss {cwire}
Cwt6 t6 vss {cwire}
Cwt7 t7 vss {cwire}
Cwt8 t8 vss {cwire}
Cwt9 t9 vss {cwire}
Cwt10 t10 vss {cwire}
Cwt11 t11 vss {cwire}
Cwt12 t12 vss {cwire}
Cwt13 t13 vss {cwire}
Cwt14 t14 vss {cwire}
Cwt15 t15 vss {cwire}
Cwt16 t16 vss {cwire}
Cwt17 t17 vss {cwire}
Cwt18 t18 vss {cwire}
Cwt19 t19 vss {cwire}
Cwt20 t20 vss {cwire}
Cwt21 t21 vss {cwire}
Cwt22 t22 vss {cwire}
Cwt23 t23 vss {cwire}
Cwt24 t24 vss {cwire}
Cwt25 t25 vss {cwire}
Cwt26 t26 vss {cwire}
Cwt27 t27 vss {cwire}
Cwt28 t28 vss {cwire}
Cwt29 t29 vss {cwire}
Cwt30 t30 vss {cwire}
Cwy0 y0 vss {cwire}
Cwy1 y1 vss {cwire}
Cwy2 y2 vss {cwire}
Cwy3 y3 vss {cwire}
Cwy4 y4 vss {cwire}
.ends
