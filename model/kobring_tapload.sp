* Behavioural divider clock-pin replica: its gate capacitance as a fixed capacitor.
.subckt kobring_tapload ck vdd vss
cload ck vss 1.5f
.ends kobring_tapload
