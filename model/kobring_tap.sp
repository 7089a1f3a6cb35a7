* Behavioural tap: a steep differential comparator driving through a small resistance.
.subckt kobring_tap in inb out vdd vss
bdrive drive vss v = {vdd} * 0.5 * (1 + tanh(40 * (v(in) - v(inb))))
rdrive drive out 200
.ends kobring_tap
