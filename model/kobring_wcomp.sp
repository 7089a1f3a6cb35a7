* Behavioural window comparator with an ideal ladder midpoint.
.subckt kobring_wcomp vctrl nbias vmid win_hi win_lo vdd vss
emid mid vss vdd vss 0.5
rmid mid vmid 1k
bhi win_hi vss v = {vdd} * 0.5 * (1 + tanh(200 * (v(vctrl) - 0.65 * v(vdd))))
blo win_lo vss v = {vdd} * 0.5 * (1 + tanh(200 * (0.35 * v(vdd) - v(vctrl))))
.ends kobring_wcomp
