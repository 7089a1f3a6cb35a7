.subckt kobring_trim therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bin4 bin3 bin2 bin1 bin0 iout nbias byp bypb vdd vss

* REFERENCE
* 40 uA from nbias, eight fins at the bias block's 5 uA a fin, into a diode of 144 unit fins. A unit fin
* then carries 0.28 uA and the LSB cell 1.11 uA, and the DAC current follows the bias current. The
* reference current is what charges the filter's capacitor after power-down, at 4 V/us.
Nref_0 vgd nbias vss vss nmos_lvt l=40n nfin=2
Nref_1 vgd nbias vss vss nmos_lvt l=40n nfin=2
Nref_2 vgd nbias vss vss nmos_lvt l=40n nfin=2
Nref_3 vgd nbias vss vss nmos_lvt l=40n nfin=2
Ndio_0 vgd vgd vdd vdd pmos_lvt l=200n nfin=36
Ndio_1 vgd vgd vdd vdd pmos_lvt l=200n nfin=36
Ndio_2 vgd vgd vdd vdd pmos_lvt l=200n nfin=36
Ndio_3 vgd vgd vdd vdd pmos_lvt l=200n nfin=36

* GATE FILTER
* The cells' shared gate carries only DC. 160 kOhm and 10 pF to vdd give 1.6 us, 1.0 us with R and
* C at 0.8, so the noise of the reference and of nbias stays below 100 kHz.
Rfilt vgd vg {160e3*rscale}
Cfilt vg vdd {10e-12*cscale}

* SLEEP SENSE
* nbias is clamped to vss while the IP is powered down, and sleep then rises
Nsense sleep nbias vss vss nmos_lvt l=20n nfin=4
Nsenp sleep vss vdd vdd pmos_rvt l=200n nfin=1
Nwaken wake sleep vss vss nmos_lvt l=20n nfin=1
Nwakep wake sleep vdd vdd pmos_lvt l=20n nfin=1
* cells off while asleep, through the bypass, which the timer holds closed then. On vgd its leakage
* at 125 C does not pass through Rfilt.
Nhold vgd wake vdd vdd pmos_lvt l=20n nfin=4

* OUTPUT SWITCH
* Opens while asleep. The cells' gate behind its filter takes tens of nanoseconds to reach vdd, and in that
* time the DAC fed vring through the ring's power-down and turned its preset over at ff and 125 C. 1024 fins
* drop about 12 mV at the top code.
Nasln asleep wake vss vss nmos_lvt l=20n nfin=2
Naslp asleep wake vdd vdd pmos_lvt l=20n nfin=2
Noutsw isum asleep iout vdd pmos_lvt l=20n nfin=1024

* START-UP BYPASS
* The filter alone would hold the ring off its frequency for microseconds after power-down. The
* transmission gate shorts Rfilt while the start-up timer's byp is high.
Nbypn vgd byp vg vss nmos_lvt l=20n nfin=8
Nbypp vgd bypb vg vdd pmos_lvt l=20n nfin=8

* UNIT CELLS
* Every cell is four instances of unit fins at l=200n on the filtered gate, steered into isum by its
* line or into vss. Steering keeps each cell's current flowing, so a code change does not load the
* filtered gate. Switch fins follow the cell current (one fin a unit), so every cell sees the same drop.
* base, four thermometer groups always on
Ncbase_0 cbase vg vdd vdd pmos_lvt l=200n nfin=128
Ncbase_1 cbase vg vdd vdd pmos_lvt l=200n nfin=128
Ncbase_2 cbase vg vdd vdd pmos_lvt l=200n nfin=128
Ncbase_3 cbase vg vdd vdd pmos_lvt l=200n nfin=128
Nsbase cbase vss isum vdd pmos_lvt l=20n nfin=128
* thermometer groups of 32 units
Nct0_0 ct0 vg vdd vdd pmos_lvt l=200n nfin=32
Nct0_1 ct0 vg vdd vdd pmos_lvt l=200n nfin=32
Nct0_2 ct0 vg vdd vdd pmos_lvt l=200n nfin=32
Nct0_3 ct0 vg vdd vdd pmos_lvt l=200n nfin=32
Nit0n therm0b therm0 vss vss nmos_lvt l=20n nfin=1
Nit0p therm0b therm0 vdd vdd pmos_lvt l=20n nfin=1
Nst0 ct0 therm0b isum vdd pmos_lvt l=20n nfin=32
Ndt0 ct0 therm0 vss vdd pmos_lvt l=20n nfin=32
Nct1_0 ct1 vg vdd vdd pmos_lvt l=200n nfin=32
Nct1_1 ct1 vg vdd vdd pmos_lvt l=200n nfin=32
Nct1_2 ct1 vg vdd vdd pmos_lvt l=200n nfin=32
Nct1_3 ct1 vg vdd vdd pmos_lvt l=200n nfin=32
Nit1n therm1b therm1 vss vss nmos_lvt l=20n nfin=1
Nit1p therm1b therm1 vdd vdd pmos_lvt l=20n nfin=1
Nst1 ct1 therm1b isum vdd pmos_lvt l=20n nfin=32
Ndt1 ct1 therm1 vss vdd pmos_lvt l=20n nfin=32
Nct2_0 ct2 vg vdd vdd pmos_lvt l=200n nfin=32
Nct2_1 ct2 vg vdd vdd pmos_lvt l=200n nfin=32
Nct2_2 ct2 vg vdd vdd pmos_lvt l=200n nfin=32
Nct2_3 ct2 vg vdd vdd pmos_lvt l=200n nfin=32
Nit2n therm2b therm2 vss vss nmos_lvt l=20n nfin=1
Nit2p therm2b therm2 vdd vdd pmos_lvt l=20n nfin=1
Nst2 ct2 therm2b isum vdd pmos_lvt l=20n nfin=32
Ndt2 ct2 therm2 vss vdd pmos_lvt l=20n nfin=32
Nct3_0 ct3 vg vdd vdd pmos_lvt l=200n nfin=32
Nct3_1 ct3 vg vdd vdd pmos_lvt l=200n nfin=32
Nct3_2 ct3 vg vdd vdd pmos_lvt l=200n nfin=32
Nct3_3 ct3 vg vdd vdd pmos_lvt l=200n nfin=32
Nit3n therm3b therm3 vss vss nmos_lvt l=20n nfin=1
Nit3p therm3b therm3 vdd vdd pmos_lvt l=20n nfin=1
Nst3 ct3 therm3b isum vdd pmos_lvt l=20n nfin=32
Ndt3 ct3 therm3 vss vdd pmos_lvt l=20n nfin=32
Nct4_0 ct4 vg vdd vdd pmos_lvt l=200n nfin=32
Nct4_1 ct4 vg vdd vdd pmos_lvt l=200n nfin=32
Nct4_2 ct4 vg vdd vdd pmos_lvt l=200n nfin=32
Nct4_3 ct4 vg vdd vdd pmos_lvt l=200n nfin=32
Nit4n therm4b therm4 vss vss nmos_lvt l=20n nfin=1
Nit4p therm4b therm4 vdd vdd pmos_lvt l=20n nfin=1
Nst4 ct4 therm4b isum vdd pmos_lvt l=20n nfin=32
Ndt4 ct4 therm4 vss vdd pmos_lvt l=20n nfin=32
Nct5_0 ct5 vg vdd vdd pmos_lvt l=200n nfin=32
Nct5_1 ct5 vg vdd vdd pmos_lvt l=200n nfin=32
Nct5_2 ct5 vg vdd vdd pmos_lvt l=200n nfin=32
Nct5_3 ct5 vg vdd vdd pmos_lvt l=200n nfin=32
Nit5n therm5b therm5 vss vss nmos_lvt l=20n nfin=1
Nit5p therm5b therm5 vdd vdd pmos_lvt l=20n nfin=1
Nst5 ct5 therm5b isum vdd pmos_lvt l=20n nfin=32
Ndt5 ct5 therm5 vss vdd pmos_lvt l=20n nfin=32
Nct6_0 ct6 vg vdd vdd pmos_lvt l=200n nfin=32
Nct6_1 ct6 vg vdd vdd pmos_lvt l=200n nfin=32
Nct6_2 ct6 vg vdd vdd pmos_lvt l=200n nfin=32
Nct6_3 ct6 vg vdd vdd pmos_lvt l=200n nfin=32
Nit6n therm6b therm6 vss vss nmos_lvt l=20n nfin=1
Nit6p therm6b therm6 vdd vdd pmos_lvt l=20n nfin=1
Nst6 ct6 therm6b isum vdd pmos_lvt l=20n nfin=32
Ndt6 ct6 therm6 vss vdd pmos_lvt l=20n nfin=32
Nct7_0 ct7 vg vdd vdd pmos_lvt l=200n nfin=32
Nct7_1 ct7 vg vdd vdd pmos_lvt l=200n nfin=32
Nct7_2 ct7 vg vdd vdd pmos_lvt l=200n nfin=32
Nct7_3 ct7 vg vdd vdd pmos_lvt l=200n nfin=32
Nit7n therm7b therm7 vss vss nmos_lvt l=20n nfin=1
Nit7p therm7b therm7 vdd vdd pmos_lvt l=20n nfin=1
Nst7 ct7 therm7b isum vdd pmos_lvt l=20n nfin=32
Ndt7 ct7 therm7 vss vdd pmos_lvt l=20n nfin=32
Nct8_0 ct8 vg vdd vdd pmos_lvt l=200n nfin=32
Nct8_1 ct8 vg vdd vdd pmos_lvt l=200n nfin=32
Nct8_2 ct8 vg vdd vdd pmos_lvt l=200n nfin=32
Nct8_3 ct8 vg vdd vdd pmos_lvt l=200n nfin=32
Nit8n therm8b therm8 vss vss nmos_lvt l=20n nfin=1
Nit8p therm8b therm8 vdd vdd pmos_lvt l=20n nfin=1
Nst8 ct8 therm8b isum vdd pmos_lvt l=20n nfin=32
Ndt8 ct8 therm8 vss vdd pmos_lvt l=20n nfin=32
Nct9_0 ct9 vg vdd vdd pmos_lvt l=200n nfin=32
Nct9_1 ct9 vg vdd vdd pmos_lvt l=200n nfin=32
Nct9_2 ct9 vg vdd vdd pmos_lvt l=200n nfin=32
Nct9_3 ct9 vg vdd vdd pmos_lvt l=200n nfin=32
Nit9n therm9b therm9 vss vss nmos_lvt l=20n nfin=1
Nit9p therm9b therm9 vdd vdd pmos_lvt l=20n nfin=1
Nst9 ct9 therm9b isum vdd pmos_lvt l=20n nfin=32
Ndt9 ct9 therm9 vss vdd pmos_lvt l=20n nfin=32
Nct10_0 ct10 vg vdd vdd pmos_lvt l=200n nfin=32
Nct10_1 ct10 vg vdd vdd pmos_lvt l=200n nfin=32
Nct10_2 ct10 vg vdd vdd pmos_lvt l=200n nfin=32
Nct10_3 ct10 vg vdd vdd pmos_lvt l=200n nfin=32
Nit10n therm10b therm10 vss vss nmos_lvt l=20n nfin=1
Nit10p therm10b therm10 vdd vdd pmos_lvt l=20n nfin=1
Nst10 ct10 therm10b isum vdd pmos_lvt l=20n nfin=32
Ndt10 ct10 therm10 vss vdd pmos_lvt l=20n nfin=32
Nct11_0 ct11 vg vdd vdd pmos_lvt l=200n nfin=32
Nct11_1 ct11 vg vdd vdd pmos_lvt l=200n nfin=32
Nct11_2 ct11 vg vdd vdd pmos_lvt l=200n nfin=32
Nct11_3 ct11 vg vdd vdd pmos_lvt l=200n nfin=32
Nit11n therm11b therm11 vss vss nmos_lvt l=20n nfin=1
Nit11p therm11b therm11 vdd vdd pmos_lvt l=20n nfin=1
Nst11 ct11 therm11b isum vdd pmos_lvt l=20n nfin=32
Ndt11 ct11 therm11 vss vdd pmos_lvt l=20n nfin=32
Nct12_0 ct12 vg vdd vdd pmos_lvt l=200n nfin=32
Nct12_1 ct12 vg vdd vdd pmos_lvt l=200n nfin=32
Nct12_2 ct12 vg vdd vdd pmos_lvt l=200n nfin=32
Nct12_3 ct12 vg vdd vdd pmos_lvt l=200n nfin=32
Nit12n therm12b therm12 vss vss nmos_lvt l=20n nfin=1
Nit12p therm12b therm12 vdd vdd pmos_lvt l=20n nfin=1
Nst12 ct12 therm12b isum vdd pmos_lvt l=20n nfin=32
Ndt12 ct12 therm12 vss vdd pmos_lvt l=20n nfin=32
Nct13_0 ct13 vg vdd vdd pmos_lvt l=200n nfin=32
Nct13_1 ct13 vg vdd vdd pmos_lvt l=200n nfin=32
Nct13_2 ct13 vg vdd vdd pmos_lvt l=200n nfin=32
Nct13_3 ct13 vg vdd vdd pmos_lvt l=200n nfin=32
Nit13n therm13b therm13 vss vss nmos_lvt l=20n nfin=1
Nit13p therm13b therm13 vdd vdd pmos_lvt l=20n nfin=1
Nst13 ct13 therm13b isum vdd pmos_lvt l=20n nfin=32
Ndt13 ct13 therm13 vss vdd pmos_lvt l=20n nfin=32
Nct14_0 ct14 vg vdd vdd pmos_lvt l=200n nfin=32
Nct14_1 ct14 vg vdd vdd pmos_lvt l=200n nfin=32
Nct14_2 ct14 vg vdd vdd pmos_lvt l=200n nfin=32
Nct14_3 ct14 vg vdd vdd pmos_lvt l=200n nfin=32
Nit14n therm14b therm14 vss vss nmos_lvt l=20n nfin=1
Nit14p therm14b therm14 vdd vdd pmos_lvt l=20n nfin=1
Nst14 ct14 therm14b isum vdd pmos_lvt l=20n nfin=32
Ndt14 ct14 therm14 vss vdd pmos_lvt l=20n nfin=32
Nct15_0 ct15 vg vdd vdd pmos_lvt l=200n nfin=32
Nct15_1 ct15 vg vdd vdd pmos_lvt l=200n nfin=32
Nct15_2 ct15 vg vdd vdd pmos_lvt l=200n nfin=32
Nct15_3 ct15 vg vdd vdd pmos_lvt l=200n nfin=32
Nit15n therm15b therm15 vss vss nmos_lvt l=20n nfin=1
Nit15p therm15b therm15 vdd vdd pmos_lvt l=20n nfin=1
Nst15 ct15 therm15b isum vdd pmos_lvt l=20n nfin=32
Ndt15 ct15 therm15 vss vdd pmos_lvt l=20n nfin=32
Nct16_0 ct16 vg vdd vdd pmos_lvt l=200n nfin=32
Nct16_1 ct16 vg vdd vdd pmos_lvt l=200n nfin=32
Nct16_2 ct16 vg vdd vdd pmos_lvt l=200n nfin=32
Nct16_3 ct16 vg vdd vdd pmos_lvt l=200n nfin=32
Nit16n therm16b therm16 vss vss nmos_lvt l=20n nfin=1
Nit16p therm16b therm16 vdd vdd pmos_lvt l=20n nfin=1
Nst16 ct16 therm16b isum vdd pmos_lvt l=20n nfin=32
Ndt16 ct16 therm16 vss vdd pmos_lvt l=20n nfin=32
Nct17_0 ct17 vg vdd vdd pmos_lvt l=200n nfin=32
Nct17_1 ct17 vg vdd vdd pmos_lvt l=200n nfin=32
Nct17_2 ct17 vg vdd vdd pmos_lvt l=200n nfin=32
Nct17_3 ct17 vg vdd vdd pmos_lvt l=200n nfin=32
Nit17n therm17b therm17 vss vss nmos_lvt l=20n nfin=1
Nit17p therm17b therm17 vdd vdd pmos_lvt l=20n nfin=1
Nst17 ct17 therm17b isum vdd pmos_lvt l=20n nfin=32
Ndt17 ct17 therm17 vss vdd pmos_lvt l=20n nfin=32
Nct18_0 ct18 vg vdd vdd pmos_lvt l=200n nfin=32
Nct18_1 ct18 vg vdd vdd pmos_lvt l=200n nfin=32
Nct18_2 ct18 vg vdd vdd pmos_lvt l=200n nfin=32
Nct18_3 ct18 vg vdd vdd pmos_lvt l=200n nfin=32
Nit18n therm18b therm18 vss vss nmos_lvt l=20n nfin=1
Nit18p therm18b therm18 vdd vdd pmos_lvt l=20n nfin=1
Nst18 ct18 therm18b isum vdd pmos_lvt l=20n nfin=32
Ndt18 ct18 therm18 vss vdd pmos_lvt l=20n nfin=32
Nct19_0 ct19 vg vdd vdd pmos_lvt l=200n nfin=32
Nct19_1 ct19 vg vdd vdd pmos_lvt l=200n nfin=32
Nct19_2 ct19 vg vdd vdd pmos_lvt l=200n nfin=32
Nct19_3 ct19 vg vdd vdd pmos_lvt l=200n nfin=32
Nit19n therm19b therm19 vss vss nmos_lvt l=20n nfin=1
Nit19p therm19b therm19 vdd vdd pmos_lvt l=20n nfin=1
Nst19 ct19 therm19b isum vdd pmos_lvt l=20n nfin=32
Ndt19 ct19 therm19 vss vdd pmos_lvt l=20n nfin=32
Nct20_0 ct20 vg vdd vdd pmos_lvt l=200n nfin=32
Nct20_1 ct20 vg vdd vdd pmos_lvt l=200n nfin=32
Nct20_2 ct20 vg vdd vdd pmos_lvt l=200n nfin=32
Nct20_3 ct20 vg vdd vdd pmos_lvt l=200n nfin=32
Nit20n therm20b therm20 vss vss nmos_lvt l=20n nfin=1
Nit20p therm20b therm20 vdd vdd pmos_lvt l=20n nfin=1
Nst20 ct20 therm20b isum vdd pmos_lvt l=20n nfin=32
Ndt20 ct20 therm20 vss vdd pmos_lvt l=20n nfin=32
Nct21_0 ct21 vg vdd vdd pmos_lvt l=200n nfin=32
Nct21_1 ct21 vg vdd vdd pmos_lvt l=200n nfin=32
Nct21_2 ct21 vg vdd vdd pmos_lvt l=200n nfin=32
Nct21_3 ct21 vg vdd vdd pmos_lvt l=200n nfin=32
Nit21n therm21b therm21 vss vss nmos_lvt l=20n nfin=1
Nit21p therm21b therm21 vdd vdd pmos_lvt l=20n nfin=1
Nst21 ct21 therm21b isum vdd pmos_lvt l=20n nfin=32
Ndt21 ct21 therm21 vss vdd pmos_lvt l=20n nfin=32
Nct22_0 ct22 vg vdd vdd pmos_lvt l=200n nfin=32
Nct22_1 ct22 vg vdd vdd pmos_lvt l=200n nfin=32
Nct22_2 ct22 vg vdd vdd pmos_lvt l=200n nfin=32
Nct22_3 ct22 vg vdd vdd pmos_lvt l=200n nfin=32
Nit22n therm22b therm22 vss vss nmos_lvt l=20n nfin=1
Nit22p therm22b therm22 vdd vdd pmos_lvt l=20n nfin=1
Nst22 ct22 therm22b isum vdd pmos_lvt l=20n nfin=32
Ndt22 ct22 therm22 vss vdd pmos_lvt l=20n nfin=32
Nct23_0 ct23 vg vdd vdd pmos_lvt l=200n nfin=32
Nct23_1 ct23 vg vdd vdd pmos_lvt l=200n nfin=32
Nct23_2 ct23 vg vdd vdd pmos_lvt l=200n nfin=32
Nct23_3 ct23 vg vdd vdd pmos_lvt l=200n nfin=32
Nit23n therm23b therm23 vss vss nmos_lvt l=20n nfin=1
Nit23p therm23b therm23 vdd vdd pmos_lvt l=20n nfin=1
Nst23 ct23 therm23b isum vdd pmos_lvt l=20n nfin=32
Ndt23 ct23 therm23 vss vdd pmos_lvt l=20n nfin=32
Nct24_0 ct24 vg vdd vdd pmos_lvt l=200n nfin=32
Nct24_1 ct24 vg vdd vdd pmos_lvt l=200n nfin=32
Nct24_2 ct24 vg vdd vdd pmos_lvt l=200n nfin=32
Nct24_3 ct24 vg vdd vdd pmos_lvt l=200n nfin=32
Nit24n therm24b therm24 vss vss nmos_lvt l=20n nfin=1
Nit24p therm24b therm24 vdd vdd pmos_lvt l=20n nfin=1
Nst24 ct24 therm24b isum vdd pmos_lvt l=20n nfin=32
Ndt24 ct24 therm24 vss vdd pmos_lvt l=20n nfin=32
Nct25_0 ct25 vg vdd vdd pmos_lvt l=200n nfin=32
Nct25_1 ct25 vg vdd vdd pmos_lvt l=200n nfin=32
Nct25_2 ct25 vg vdd vdd pmos_lvt l=200n nfin=32
Nct25_3 ct25 vg vdd vdd pmos_lvt l=200n nfin=32
Nit25n therm25b therm25 vss vss nmos_lvt l=20n nfin=1
Nit25p therm25b therm25 vdd vdd pmos_lvt l=20n nfin=1
Nst25 ct25 therm25b isum vdd pmos_lvt l=20n nfin=32
Ndt25 ct25 therm25 vss vdd pmos_lvt l=20n nfin=32
Nct26_0 ct26 vg vdd vdd pmos_lvt l=200n nfin=32
Nct26_1 ct26 vg vdd vdd pmos_lvt l=200n nfin=32
Nct26_2 ct26 vg vdd vdd pmos_lvt l=200n nfin=32
Nct26_3 ct26 vg vdd vdd pmos_lvt l=200n nfin=32
Nit26n therm26b therm26 vss vss nmos_lvt l=20n nfin=1
Nit26p therm26b therm26 vdd vdd pmos_lvt l=20n nfin=1
Nst26 ct26 therm26b isum vdd pmos_lvt l=20n nfin=32
Ndt26 ct26 therm26 vss vdd pmos_lvt l=20n nfin=32
Nct27_0 ct27 vg vdd vdd pmos_lvt l=200n nfin=32
Nct27_1 ct27 vg vdd vdd pmos_lvt l=200n nfin=32
Nct27_2 ct27 vg vdd vdd pmos_lvt l=200n nfin=32
Nct27_3 ct27 vg vdd vdd pmos_lvt l=200n nfin=32
Nit27n therm27b therm27 vss vss nmos_lvt l=20n nfin=1
Nit27p therm27b therm27 vdd vdd pmos_lvt l=20n nfin=1
Nst27 ct27 therm27b isum vdd pmos_lvt l=20n nfin=32
Ndt27 ct27 therm27 vss vdd pmos_lvt l=20n nfin=32
Nct28_0 ct28 vg vdd vdd pmos_lvt l=200n nfin=32
Nct28_1 ct28 vg vdd vdd pmos_lvt l=200n nfin=32
Nct28_2 ct28 vg vdd vdd pmos_lvt l=200n nfin=32
Nct28_3 ct28 vg vdd vdd pmos_lvt l=200n nfin=32
Nit28n therm28b therm28 vss vss nmos_lvt l=20n nfin=1
Nit28p therm28b therm28 vdd vdd pmos_lvt l=20n nfin=1
Nst28 ct28 therm28b isum vdd pmos_lvt l=20n nfin=32
Ndt28 ct28 therm28 vss vdd pmos_lvt l=20n nfin=32
Nct29_0 ct29 vg vdd vdd pmos_lvt l=200n nfin=32
Nct29_1 ct29 vg vdd vdd pmos_lvt l=200n nfin=32
Nct29_2 ct29 vg vdd vdd pmos_lvt l=200n nfin=32
Nct29_3 ct29 vg vdd vdd pmos_lvt l=200n nfin=32
Nit29n therm29b therm29 vss vss nmos_lvt l=20n nfin=1
Nit29p therm29b therm29 vdd vdd pmos_lvt l=20n nfin=1
Nst29 ct29 therm29b isum vdd pmos_lvt l=20n nfin=32
Ndt29 ct29 therm29 vss vdd pmos_lvt l=20n nfin=32
Nct30_0 ct30 vg vdd vdd pmos_lvt l=200n nfin=32
Nct30_1 ct30 vg vdd vdd pmos_lvt l=200n nfin=32
Nct30_2 ct30 vg vdd vdd pmos_lvt l=200n nfin=32
Nct30_3 ct30 vg vdd vdd pmos_lvt l=200n nfin=32
Nit30n therm30b therm30 vss vss nmos_lvt l=20n nfin=1
Nit30p therm30b therm30 vdd vdd pmos_lvt l=20n nfin=1
Nst30 ct30 therm30b isum vdd pmos_lvt l=20n nfin=32
Ndt30 ct30 therm30 vss vdd pmos_lvt l=20n nfin=32
* binary cells
Ncb0_0 cb0 vg vdd vdd pmos_lvt l=200n nfin=1
Ncb0_1 cb0 vg vdd vdd pmos_lvt l=200n nfin=1
Ncb0_2 cb0 vg vdd vdd pmos_lvt l=200n nfin=1
Ncb0_3 cb0 vg vdd vdd pmos_lvt l=200n nfin=1
Nib0n bin0b bin0 vss vss nmos_lvt l=20n nfin=1
Nib0p bin0b bin0 vdd vdd pmos_lvt l=20n nfin=1
Nsb0 cb0 bin0b isum vdd pmos_lvt l=20n nfin=1
Ndb0 cb0 bin0 vss vdd pmos_lvt l=20n nfin=1
Ncb1_0 cb1 vg vdd vdd pmos_lvt l=200n nfin=2
Ncb1_1 cb1 vg vdd vdd pmos_lvt l=200n nfin=2
Ncb1_2 cb1 vg vdd vdd pmos_lvt l=200n nfin=2
Ncb1_3 cb1 vg vdd vdd pmos_lvt l=200n nfin=2
Nib1n bin1b bin1 vss vss nmos_lvt l=20n nfin=1
Nib1p bin1b bin1 vdd vdd pmos_lvt l=20n nfin=1
Nsb1 cb1 bin1b isum vdd pmos_lvt l=20n nfin=2
Ndb1 cb1 bin1 vss vdd pmos_lvt l=20n nfin=2
Ncb2_0 cb2 vg vdd vdd pmos_lvt l=200n nfin=4
Ncb2_1 cb2 vg vdd vdd pmos_lvt l=200n nfin=4
Ncb2_2 cb2 vg vdd vdd pmos_lvt l=200n nfin=4
Ncb2_3 cb2 vg vdd vdd pmos_lvt l=200n nfin=4
Nib2n bin2b bin2 vss vss nmos_lvt l=20n nfin=1
Nib2p bin2b bin2 vdd vdd pmos_lvt l=20n nfin=1
Nsb2 cb2 bin2b isum vdd pmos_lvt l=20n nfin=4
Ndb2 cb2 bin2 vss vdd pmos_lvt l=20n nfin=4
Ncb3_0 cb3 vg vdd vdd pmos_lvt l=200n nfin=8
Ncb3_1 cb3 vg vdd vdd pmos_lvt l=200n nfin=8
Ncb3_2 cb3 vg vdd vdd pmos_lvt l=200n nfin=8
Ncb3_3 cb3 vg vdd vdd pmos_lvt l=200n nfin=8
Nib3n bin3b bin3 vss vss nmos_lvt l=20n nfin=1
Nib3p bin3b bin3 vdd vdd pmos_lvt l=20n nfin=1
Nsb3 cb3 bin3b isum vdd pmos_lvt l=20n nfin=8
Ndb3 cb3 bin3 vss vdd pmos_lvt l=20n nfin=8
Ncb4_0 cb4 vg vdd vdd pmos_lvt l=200n nfin=16
Ncb4_1 cb4 vg vdd vdd pmos_lvt l=200n nfin=16
Ncb4_2 cb4 vg vdd vdd pmos_lvt l=200n nfin=16
Ncb4_3 cb4 vg vdd vdd pmos_lvt l=200n nfin=16
Nib4n bin4b bin4 vss vss nmos_lvt l=20n nfin=1
Nib4p bin4b bin4 vdd vdd pmos_lvt l=20n nfin=1
Nsb4 cb4 bin4b isum vdd pmos_lvt l=20n nfin=16
Ndb4 cb4 bin4 vss vdd pmos_lvt l=20n nfin=16

* WIRE LOADS
Cwvgd vgd vss {cwire}
Cwvg vg vss {cwire}
Cwsleep sleep vss {cwire}
Cwwake wake vss {cwire}
Cwasleep asleep vss {cwire}
Cwisum isum vss {cwire}
Cwcbase cbase vss {cwire}
Cwct0 ct0 vss {cwire}
Cwct1 ct1 vss {cwire}
Cwct2 ct2 vss {cwire}
Cwct3 ct3 vss {cwire}
Cwct4 ct4 vss {cwire}
Cwct5 ct5 vss {cwire}
Cwct6 ct6 vss {cwire}
Cwct7 ct7 vss {cwire}
Cwct8 ct8 vss {cwire}
Cwct9 ct9 vss {cwire}
Cwct10 ct10 vss {cwire}
Cwct11 ct11 vss {cwire}
Cwct12 ct12 vss {cwire}
Cwct13 ct13 vss {cwire}
Cwct14 ct14 vss {cwire}
Cwct15 ct15 vss {cwire}
Cwct16 ct16 vss {cwire}
Cwct17 ct17 vss {cwire}
Cwct18 ct18 vss {cwire}
Cwct19 ct19 vss {cwire}
Cwct20 ct20 vss {cwire}
Cwct21 ct21 vss {cwire}
Cwct22 ct22 vss {cwire}
Cwct23 ct23 vss {cwire}
Cwct24 ct24 vss {cwire}
Cwct25 ct25 vss {cwire}
Cwct26 ct26 vss {cwire}
Cwct27 ct27 vss {cwire}
Cwct28 ct28 vss {cwire}
Cwct29 ct29 vss {cwire}
Cwct30 ct30 vss {cwire}
Cwtherm0b therm0b vss {cwire}
Cwtherm1b therm1b vss {cwire}
Cwtherm2b therm2b vss {cwire}
Cwtherm3b therm3b vss {cwire}
Cwtherm4b therm4b vss {cwire}
Cwtherm5b therm5b vss {cwire}
Cwtherm6b therm6b vss {cwire}
Cwtherm7b therm7b vss {cwire}
Cwtherm8b therm8b vss {cwire}
Cwtherm9b therm9b vss {cwire}
Cwtherm10b therm10b vss {cwire}
Cwtherm11b therm11b vss {cwire}
Cwtherm12b therm12b vss {cwire}
Cwtherm13b therm13b vss {cwire}
Cwtherm14b therm14b vss {cwire}
Cwtherm15b therm15b vss {cwire}
Cwtherm16b therm16b vss {cwire}
Cwtherm17b therm17b vss {cwire}
Cwtherm18b therm18b vss {cwire}
Cwtherm19b therm19b vss {cwire}
Cwtherm20b therm20b vss {cwire}
Cwtherm21b therm21b vss {cwire}
Cwtherm22b therm22b vss {cwire}
Cwtherm23b therm23b vss {cwire}
Cwtherm24b therm24b vss {cwire}
Cwtherm25b therm25b vss {cwire}
Cwtherm26b therm26b vss {cwire}
Cwtherm27b therm27b vss {cwire}
Cwtherm28b therm28b vss {cwire}
Cwtherm29b therm29b vss {cwire}
Cwtherm30b therm30b vss {cwire}
Cwcb0 cb0 vss {cwire}
Cwcb1 cb1 vss {cwire}
Cwcb2 cb2 vss {cwire}
Cwcb3 cb3 vss {cwire}
Cwcb4 cb4 vss {cwire}
Cwbin0b bin0b vss {cwire}
Cwbin1b bin1b vss {cwire}
Cwbin2b bin2b vss {cwire}
Cwbin3b bin3b vss {cwire}
Cwbin4b bin4b vss {cwire}
.ends
