* Behavioural CML-to-CMOS stage: a comparator on the differential input.
.subckt kobring_cml2cmos inp inn out vdd vss
bdrive drive vss v = {vdd} * 0.5 * (1 + tanh(40 * (v(inp) - v(inn))))
rdrive drive out 200
.ends kobring_cml2cmos
