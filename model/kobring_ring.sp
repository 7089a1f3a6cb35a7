* Behavioural ring: the phase integrates f(vctrl, band, trim) and the eight nodes follow it.
* band_code and trim_code are deck parameters, because the ring's ports carry neither.
.subckt kobring_ring vctrl pd nbias byp bypb vring n0 n1 n2 n3 n4 n5 n6 n7 vdd vss
bfreq freq vss v = {ring_f0} * pow({ring_band_ratio}, {band_code} / 15) * (1 + {ring_kvco} * (v(vctrl) - v(vdd) / 2))
+ * (1 + {ring_trim_lsb} * ({trim_code} - 512)) * (1 - v(pd) / v(vdd))
bphase vss phase i = time > 0 ? v(freq) / 1e9 : 0
cphase phase vss 1n
rphase phase vss 1e15
rvring vring vss 1meg
b0 n0 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 0 / 8))))
b1 n1 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 1 / 8))))
b2 n2 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 2 / 8))))
b3 n3 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 3 / 8))))
b4 n4 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 4 / 8))))
b5 n5 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 5 / 8))))
b6 n6 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 6 / 8))))
b7 n7 vss v = {ring_swing} * 0.5 * (1 + tanh(6 * sin(2 * pi * (v(phase) - 7 / 8))))
.ends kobring_ring
