.subckt kobring_lf vctrl preset vmid vdd vss

* FILTER
* 4 kOhm sets the loop bandwidth near 10 MHz, the geometric centre of 5 to 20 MHz, with the second cut's
* ring gain. A smaller pump unit would do the same but raises the pump's static offset past 2.5 ps.
Rzero vctrl vc1 {4k*rscale}
Cint vc1 vss {80p*cscale}
Cpole vctrl vss {1p*cscale}
Cw1 vc1 vss {cwire}

* PRESET CONTROL
Npi1 presetb preset vdd vdd pmos_lvt l=20n nfin=2
Npi2 presetb preset vss vss nmos_lvt l=20n nfin=2
Cw2 presetb vss {cwire}

* PRESET SWITCHES
* Cint is preset directly as well, because through Rzero alone it would take 0.32 us a time constant
* 40 fins a side keep Ron near 250 Ohm at mid-supply, where both devices see only vdd/2 of drive
Nsw1 vc1 preset vmid vss nmos_lvt l=20n nfin=40
Nsw2 vc1 presetb vmid vdd pmos_lvt l=20n nfin=40
Nsw3 vctrl preset vmid vss nmos_lvt l=20n nfin=4
Nsw4 vctrl presetb vmid vdd pmos_lvt l=20n nfin=4

* PRESET DIVIDER
* A switched half-supply divider (250 Ohm Thevenin) joins the ladder at vmid while preset is high, because the
* ladder's 1 kOhm alone leaves C1 short of 2 mV after 0.5 us at the slow corner. It draws no current otherwise.
Nhp htop presetb vdd vdd pmos_lvt l=20n nfin=16
Rh1 htop vmid {500*rscale}
Rh2 vmid hbot {500*rscale}
Nhn hbot preset vss vss nmos_lvt l=20n nfin=8
Cw3 htop vss {cwire}
Cw4 hbot vss {cwire}

.ends kobring_lf
