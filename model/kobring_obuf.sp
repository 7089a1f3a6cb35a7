* Behavioural buffer: a steep differential comparator driving through a small resistance.
.subckt kobring_obuf in inb out vdd vss
bdrive drive vss v = {vdd} * 0.5 * (1 + tanh(40 * (v(in) - v(inb))))
rdrive drive out 200
.ends kobring_obuf
