* Behavioural trim: its effect is in the ring model's trim_code, so the DAC output is left open.
.subckt kobring_trim therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin4 bin3 bin2 bin1 bin0 iout nbias byp bypb vdd vss
rout iout vss 1g
.ends kobring_trim
