.subckt kobring_trim therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin4 bin3 bin2 bin1 bin0 iout nbias vdd vss

* REFERENCE
* 5 uA from nbias through a resistor of the branches' kind, so the DAC current follows the bias
* and not the resistor spread
Nrefn pref nbias vss vss nmos_lvt l=40n nfin=1
Nrefd pref pref vdd vdd pmos_lvt l=40n nfin=1
Nrefp vset pref vdd vdd pmos_lvt l=40n nfin=1
Rset vset vss {30e3*rscale}

* SUM NODE REGULATOR
* The pmos source is driven directly, because a follower above the sum node ran out of
* amplifier output range at the top codes and compressed the DAC there.
NtailA tailA pref vdd vdd pmos_lvt l=40n nfin=1
NinA dioA sum tailA vdd pmos_lvt l=80n nfin=2
NrefA outA vset tailA vdd pmos_lvt l=80n nfin=2
NdioA dioA dioA vss vss nmos_lvt l=80n nfin=1
NmirA outA dioA vss vss nmos_lvt l=80n nfin=1
CcompA outA vss {100e-15*cscale}
Nsource sum outA vdd vdd pmos_lvt l=40n nfin=4

* DUMP NODE REGULATOR
NtailB tailB pref vdd vdd pmos_lvt l=40n nfin=1
NinB outB dump tailB vdd pmos_lvt l=80n nfin=2
NrefB dioB vset tailB vdd pmos_lvt l=80n nfin=2
NdioB dioB dioB vss vss nmos_lvt l=80n nfin=1
NmirB outB dioB vss vss nmos_lvt l=80n nfin=1
CcompB outB vss {100e-15*cscale}
NpassB vdd outB dump vss nmos_slvt l=20n nfin=8

* OUTPUT
* 6.5 times the DAC current into the ring supply
Nout iout outA vdd vdd pmos_lvt l=40n nfin=26

* THERMOMETER BRANCHES
* 300 kOhm each, 0.5 uA at the 0.15 V sum node
Rt0 sum t0 {300e3*rscale}
Nt0 t0 therm0 vss vss nmos_lvt l=20n nfin=4
Rt1 sum t1 {300e3*rscale}
Nt1 t1 therm1 vss vss nmos_lvt l=20n nfin=4
Rt2 sum t2 {300e3*rscale}
Nt2 t2 therm2 vss vss nmos_lvt l=20n nfin=4
Rt3 sum t3 {300e3*rscale}
Nt3 t3 therm3 vss vss nmos_lvt l=20n nfin=4
Rt4 sum t4 {300e3*rscale}
Nt4 t4 therm4 vss vss nmos_lvt l=20n nfin=4
Rt5 sum t5 {300e3*rscale}
Nt5 t5 therm5 vss vss nmos_lvt l=20n nfin=4
Rt6 sum t6 {300e3*rscale}
Nt6 t6 therm6 vss vss nmos_lvt l=20n nfin=4
Rt7 sum t7 {300e3*rscale}
Nt7 t7 therm7 vss vss nmos_lvt l=20n nfin=4
Rt8 sum t8 {300e3*rscale}
Nt8 t8 therm8 vss vss nmos_lvt l=20n nfin=4
Rt9 sum t9 {300e3*rscale}
Nt9 t9 therm9 vss vss nmos_lvt l=20n nfin=4
Rt10 sum t10 {300e3*rscale}
Nt10 t10 therm10 vss vss nmos_lvt l=20n nfin=4
Rt11 sum t11 {300e3*rscale}
Nt11 t11 therm11 vss vss nmos_lvt l=20n nfin=4
Rt12 sum t12 {300e3*rscale}
Nt12 t12 therm12 vss vss nmos_lvt l=20n nfin=4
Rt13 sum t13 {300e3*rscale}
Nt13 t13 therm13 vss vss nmos_lvt l=20n nfin=4
Rt14 sum t14 {300e3*rscale}
Nt14 t14 therm14 vss vss nmos_lvt l=20n nfin=4
Rt15 sum t15 {300e3*rscale}
Nt15 t15 therm15 vss vss nmos_lvt l=20n nfin=4
Rt16 sum t16 {300e3*rscale}
Nt16 t16 therm16 vss vss nmos_lvt l=20n nfin=4
Rt17 sum t17 {300e3*rscale}
Nt17 t17 therm17 vss vss nmos_lvt l=20n nfin=4
Rt18 sum t18 {300e3*rscale}
Nt18 t18 therm18 vss vss nmos_lvt l=20n nfin=4
Rt19 sum t19 {300e3*rscale}
Nt19 t19 therm19 vss vss nmos_lvt l=20n nfin=4
Rt20 sum t20 {300e3*rscale}
Nt20 t20 therm20 vss vss nmos_lvt l=20n nfin=4
Rt21 sum t21 {300e3*rscale}
Nt21 t21 therm21 vss vss nmos_lvt l=20n nfin=4
Rt22 sum t22 {300e3*rscale}
Nt22 t22 therm22 vss vss nmos_lvt l=20n nfin=4
Rt23 sum t23 {300e3*rscale}
Nt23 t23 therm23 vss vss nmos_lvt l=20n nfin=4
Rt24 sum t24 {300e3*rscale}
Nt24 t24 therm24 vss vss nmos_lvt l=20n nfin=4
Rt25 sum t25 {300e3*rscale}
Nt25 t25 therm25 vss vss nmos_lvt l=20n nfin=4
Rt26 sum t26 {300e3*rscale}
Nt26 t26 therm26 vss vss nmos_lvt l=20n nfin=4
Rt27 sum t27 {300e3*rscale}
Nt27 t27 therm27 vss vss nmos_lvt l=20n nfin=4
Rt28 sum t28 {300e3*rscale}
Nt28 t28 therm28 vss vss nmos_lvt l=20n nfin=4
Rt29 sum t29 {300e3*rscale}
Nt29 t29 therm29 vss vss nmos_lvt l=20n nfin=4
Rt30 sum t30 {300e3*rscale}
Nt30 t30 therm30 vss vss nmos_lvt l=20n nfin=4

* BINARY LADDER
* R-2R with its far end at vss. Each 2R leg is steered between the sum node and the dump node,
* both held at the same voltage, so the leg currents stay binary whatever the code.
Rs4 vss a3 {300e3*rscale}
Rs3 a3 a2 {300e3*rscale}
Rs2 a2 a1 {300e3*rscale}
Rs1 a1 a0 {300e3*rscale}
Rl4 vss y4 {600e3*rscale}
Rl3 a3 y3 {600e3*rscale}
Rl2 a2 y2 {600e3*rscale}
Rl1 a1 y1 {600e3*rscale}
Rl0 a0 y0 {600e3*rscale}
Rterm a0 dump {600e3*rscale}
Nbs0 y0 bin0 sum vss nmos_lvt l=20n nfin=4
Nbd0 y0 binb0 dump vss nmos_lvt l=20n nfin=4
Nbin0 binb0 bin0 vss vss nmos_lvt l=20n nfin=1
Nbip0 binb0 bin0 vdd vdd pmos_lvt l=20n nfin=1
Nbs1 y1 bin1 sum vss nmos_lvt l=20n nfin=4
Nbd1 y1 binb1 dump vss nmos_lvt l=20n nfin=4
Nbin1 binb1 bin1 vss vss nmos_lvt l=20n nfin=1
Nbip1 binb1 bin1 vdd vdd pmos_lvt l=20n nfin=1
Nbs2 y2 bin2 sum vss nmos_lvt l=20n nfin=4
Nbd2 y2 binb2 dump vss nmos_lvt l=20n nfin=4
Nbin2 binb2 bin2 vss vss nmos_lvt l=20n nfin=1
Nbip2 binb2 bin2 vdd vdd pmos_lvt l=20n nfin=1
Nbs3 y3 bin3 sum vss nmos_lvt l=20n nfin=4
Nbd3 y3 binb3 dump vss nmos_lvt l=20n nfin=4
Nbin3 binb3 bin3 vss vss nmos_lvt l=20n nfin=1
Nbip3 binb3 bin3 vdd vdd pmos_lvt l=20n nfin=1
Nbs4 y4 bin4 sum vss nmos_lvt l=20n nfin=4
Nbd4 y4 binb4 dump vss nmos_lvt l=20n nfin=4
Nbin4 binb4 bin4 vss vss nmos_lvt l=20n nfin=1
Nbip4 binb4 bin4 vdd vdd pmos_lvt l=20n nfin=1

* WIRE LOADS
Cwpref pref vss {cwire}
Cwvset vset vss {cwire}
CwtailA tailA vss {cwire}
CwoutA outA vss {cwire}
CwdioA dioA vss {cwire}
CwtailB tailB vss {cwire}
CwoutB outB vss {cwire}
CwdioB dioB vss {cwire}
Cwsum sum vss {cwire}
Cwdump dump vss {cwire}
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
Cwa0 a0 vss {cwire}
Cwa1 a1 vss {cwire}
Cwa2 a2 vss {cwire}
Cwa3 a3 vss {cwire}
Cwy0 y0 vss {cwire}
Cwy1 y1 vss {cwire}
Cwy2 y2 vss {cwire}
Cwy3 y3 vss {cwire}
Cwy4 y4 vss {cwire}
Cwbinb0 binb0 vss {cwire}
Cwbinb1 binb1 vss {cwire}
Cwbinb2 binb2 vss {cwire}
Cwbinb3 binb3 vss {cwire}
Cwbinb4 binb4 vss {cwire}
.ends
