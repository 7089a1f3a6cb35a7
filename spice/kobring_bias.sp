.subckt kobring_bias pd nbias pbias icp_ref vdd vss

* POWER-DOWN CONTROL
Npdn pdb pd vss vss nmos_lvt l=20n nfin=1
Npdp pdb pd vdd vdd pmos_lvt l=20n nfin=1
Cw1 pdb vss {cwire}

* BETA MULTIPLIER CORE
* output diodes at the shared bias density (20 uA on nfin=4)
Nn1 nbias nbias vss vss nmos_lvt l=40n nfin=4
Np1 pbias pbias vdd vdd pmos_lvt l=40n nfin=4
* mirror legs, 4x device in the degenerated leg
Np2 nbias pbias vdd vdd pmos_lvt l=40n nfin=4
Nn2 pbias nbias src vss nmos_lvt l=40n nfin=16
* triode NMOS in place of the resistor, gate at the supply through pdb
Nr1 src pdb vss vss nmos_lvt l=44n nfin=2
Cw2 src vss {cwire}
Cw3 nbias vss {cwire}
Cw4 pbias vss {cwire}

* START-UP
* weak long pull-up so the sense node drops well below threshold once nbias is up
Nsu1 sense nbias vss vss nmos_lvt l=20n nfin=2
Nsu2 sense pd vdd vdd pmos_lvt l=200n nfin=1
Nsu3 sense pd vss vss nmos_lvt l=20n nfin=1
Nsu4 pbias sense vss vss nmos_lvt l=20n nfin=1
Cw5 sense vss {cwire}

* POWER-DOWN CLAMPS
Nclamp1 nbias pd vss vss nmos_lvt l=20n nfin=2
Nclamp2 pbias pdb vdd vdd pmos_lvt l=20n nfin=2

* PUMP REFERENCE LADDER
* k = 2/7 of vdd, switched off in power-down
Nlad0 ltop pd vdd vdd pmos_lvt l=20n nfin=4
Rlad1 ltop l1 {30k*rscale}
Rlad2 l1 l2 {30k*rscale}
Rlad3 l2 l3 {30k*rscale}
Rlad4 l3 l4 {30k*rscale}
Rlad5 l4 vk {30k*rscale}
Rlad6 vk l6 {30k*rscale}
Rlad7 l6 vss {30k*rscale}
Cw6 ltop vss {cwire}
Cw7 l1 vss {cwire}
Cw8 l2 vss {cwire}
Cw9 l3 vss {cwire}
Cw10 l4 vss {cwire}
Cw11 vk vss {cwire}
Cw12 l6 vss {cwire}

* V/R AMPLIFIER
* two stages, because one 40n stage leaves a 10 mV offset at the corners
Nat1 tail pbias vdd vdd pmos_lvt l=40n nfin=2
Nai1 aout vk tail vdd pmos_lvt l=80n nfin=4
Nai2 adiode vrx tail vdd pmos_lvt l=80n nfin=4
Nal1 aout adiode vss vss nmos_lvt l=80n nfin=2
Nal2 adiode adiode vss vss nmos_lvt l=80n nfin=2
Nas1 gvr aout vss vss nmos_lvt l=80n nfin=4
Nas2 gvr pbias vdd vdd pmos_lvt l=40n nfin=2
Ccomp gvr aout {0.2p*cscale}
Naoff gvr pd vss vss nmos_lvt l=20n nfin=2
Cw13 tail vss {cwire}
Cw14 aout vss {cwire}
Cw15 adiode vss {cwire}
Cw16 gvr vss {cwire}

* V/R LEG
* icp_ref current passes through the resistor itself, so no mirror error enters Icp*R
Nvr icp_ref gvr vrx vss nmos_slvt l=40n nfin=4
Rref vrx vss {20k*rscale}
Cw17 vrx vss {cwire}
Cw18 icp_ref vss {cwire}

.ends kobring_bias
