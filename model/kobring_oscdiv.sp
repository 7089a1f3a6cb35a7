* Behavioural ring and feedback divider for the loop's settling run, fitted per corner by the loop bench.
* The phase is counted in cycles of the divided clock, so the time step follows fb_clk and not the ring.
.subckt kobring_oscdiv vctrl fb_clk vdd vss params: f0=5g v0=0.35 gain=4g ratio=20 phase0=0 slope=60
bphase vss phase i = time > 0 ? ({f0} + {gain} * (v(vctrl) - {v0})) / {ratio} * 1e-9 : 0
cphase phase vss 1n
rphase phase vss 1e15
bdrive drive vss v = v(vdd) * 0.5 * (1 + tanh({slope} * sin(2 * pi * (v(phase) + {phase0}))))
rdrive drive fb_clk 100
.ends kobring_oscdiv
