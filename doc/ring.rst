Ring oscillator, band bank and fine trim
========================================

Design
------

The oscillator is four pseudo-differential stages on a shared current-fed supply, vring.
Each stage is two inverters, n(k) driven by n(k+3), with a weak cross-coupled inverter pair
between n(k) and n(k+4). The single-ended path through all eight inverters is an even loop, so
the ring has a second stable state besides the differential oscillation: the common-mode latch
with stages 1 and 3 high and stages 2 and 4 low. We make it unreachable by starting from a
differential state. While pd is high, n0 to n3 are pulled to vss and n4 to n7 to vdd, and every
current into vring is cut. Each node carries one pull-down and one pull-up, the unused one held
off, so all eight nodes see the same load.

The supply current has three parts:

- a fixed part mirrored from pbias,
- a V-to-I from vctrl, built as a degenerated nmos pair against vdd/2 from a resistor divider, so
  that the V-to-I adds no drift at vmid and its slope follows the window,
- the trim DAC output (iout).

The band bank puts 15 identical 0.5 fF cells on every node, each a capacitor in series with a
one-fin nmos switch to vss. Bit b switches 2^b cells. A capacitor is on while its band bit is low,
so band 0 is the slowest. Identical cells keep the bank binary even though the wire load on each
switch node is comparable to the cell capacitance.

The trim DAC takes its reference from nbias: 5 uA through a 30 kOhm resistor sets 0.15 V, and an
amplifier holds the sum node at that voltage by driving the pmos that sources the DAC current.
The 31 thermometer branches are 300 kOhm each with an nmos switch to vss. The five binary bits are
an R-2R ladder whose far end is at vss and whose 2R legs are steered between the sum node and a
dump node held by a second amplifier at the same voltage. A copy of the sum-node pmos, 6.5 times
wider, drives iout into vring. Since the reference is a current
through a resistor of the branches' kind, the DAC current follows the bias and not the resistor
spread, and only the switch resistance reaches the DNL.

Sizes
-----

=================================  ==========================  =====================================================
Device                             Size                        Reason
=================================  ==========================  =====================================================
stage inverters                    slvt, l=40n, 8 n / 12 p     twice the minimum length for flicker noise; slvt keeps
                                                               5 GHz at ss with about 0.45 V on vring
cross-coupled pairs                slvt, l=40n, 2 n / 2 p      a quarter of the stage, enough to hold the pair
                                                               complementary without slowing the edges
preset pull-down and pull-up       slvt, l=20n, 4 fins         overrides the stage inverters in power-down
fixed source                       lvt, l=40n, 16 fins         4 times the 20 uA pbias diode
V-to-I pair and tails              slvt pair, 12 kOhm, 10 uA   linear across vmid +- 105 mV
V-to-I mirror                      lvt, l=40n, 2 to 12 fins    6 times the pair current into vring
band cell                          0.5 fF, slvt 1 fin          Con/Coff above 3 with the wire load on the switch node
thermometer branch                 300 kOhm, lvt 4-fin switch  0.5 uA a branch; switch Ron well under 1% of the branch
R-2R ladder                        300 and 600 kOhm            leg currents half to 1/32 of a thermometer branch
trim amplifiers                    lvt, l=80n pair and load    gain for the sum and dump nodes
trim output                        lvt, l=40n, 4 to 26 fins    6.5 times the DAC current into vring
=================================  ==========================  =====================================================

Testbench
---------

The ring testbench (benches/ring.py) loads every node as in the IP: a phase buffer with its lane
load (20 fF and an inverter of four INVx2) on each phase and a tap on each node pair, every tap
loaded by the divider's clock gates. The bias block is on transistors. vctrl comes through 5 kOhm.

- One stepped transient holds no initial conditions. Its operating point is taken with pd low,
  because with pd high the operating point does not converge at -40 C. pd is then raised for
  0.25 ns, which presets the ring and gives pd_current_ua, and start_ns counts from its fall. Then
  every band is visited at vlo and vhi, band 15 at vmid, and band 15 at vmid again with a 2 uA
  step into vring for the ring gain df/dI. Each segment settles for 0.5 ns and the
  frequency of n0 - n4 is taken over the next 1.0 ns from both crossings, so that the slowest
  band at ss still gives four crossings.
- The trim step is the largest DAC current step over all 1023 code boundaries, times the ring
  gain. The DAC currents come from a nested DC sweep of two sources (the five MSBs and the five
  LSBs) with iout held at the measured vring. The code lines are continuous functions of the two
  sources, because lines that jump between codes stopped the sweep. Even so, every code needs gmin
  stepping, and the sweep takes about six minutes.
- The table f(band, vctrl) is written to ring_bands.txt in the run folder, and
  benches/plot_tuning.py draws doc/plots/tuning_curves.png from such tables.

The transient is limited to a 2 ps step. With a 4 ps step the simulation stops with a timestep
error a few tens of picoseconds after pd falls.

Results
-------

Two stepped transients have been run on transistors, both with the ring and band bank as they
stand: tt at 0.7 V and 25 C (0.8 ns segments, trim DAC at an earlier sizing whose mid-code output
was within a few percent of the present one), and ss at 0.665 V and 125 C (0.6 ns segments). The
second stopped at its first segment, where 0.6 ns held only two crossings, and its figures below
were taken from its waveforms by hand. No figure below is a sign-off figure, and the ff runs and
the other temperature ends have not been made.

=========================================  ==========  ==========  ===========================
Figure                                     tt, 25 C    ss, 125 C   Limit or aim
=========================================  ==========  ==========  ===========================
band 0 at vlo (f_low_ghz)                  2.33 GHz    1.80 GHz    at most 3.9 GHz
band 15 at vhi (f_high_ghz)                6.72 GHz    3.72 GHz    at least 5.0 GHz
least overlap of adjacent bands            52.4 %      55.2 %      at least 33.4 %
band 15 at vmid                            6.26 GHz    3.54 GHz    5.0 GHz or more at ss
Kvco at band 15                            78 %/V      58 %/V      about 80 %/V
ring gain at band 15, vmid                 0.32 %/uA   0.37 %/uA
ring and trim supply at band 15, vmid      0.16 mW     0.12 mW     1.5 mW at 5.0 GHz
start-up after pd falls (start_ns)         0.39 ns     not taken
ring and trim current while pd is high     377 uA      281 uA
stepped transient CPU time                 11.4 min    13.5 min    about 2 min
=========================================  ==========  ==========  ===========================

The ss and 125 C run misses the high end by a wide margin: band 15 at vhi is 3.72 GHz against
5.0 GHz. The supply current there is 26 % below tt, and the frequency per unit current is 25 %
lower. We expect the leakage of the slvt stage and preset devices at 125 C to take a large part of
the current. The low end has more than enough margin at both points, so the next step is to raise
the ring current (or its share from the bias) and to move the preset devices to a higher threshold
and twice the minimum length.

At tt and 25 C the ring reaches 5.0 GHz at band 9 with vctrl at vhi (5.00 GHz simulated) and at
band 11 near vctrl = 0.34 V (interpolated between the window edges).

The DAC alone was swept over codes 768 to 1023 at tt and 25 C with iout at 0.465 V. The LSB is
91 nA into vring, which is 0.029 % of f with the measured ring gain. The largest step is 1.88 LSB,
at the carries into bin4 and into a new thermometer branch, so the trim step is about 0.055 %
against the specification's 0.05 %. The output was then narrowed from 30 to 26 fins, which scales
every step by 0.87 (about 0.047 %) and leaves a range of about +-15 %. That change has not been
simulated in the ring testbench.

Open issues
-----------

- The preset fights two stage inverters (the outputs n0 and n4 of the twist), so power-down draws
  a static current through the pull-ups and pull-downs, 377 uA at tt and 25 C. Any static
  differential state of this loop leaves two inverters in contention, so the fix is to limit the
  current rather than to remove it.
- The DAC's carries are 0.9 LSB heavier than the rest. Wider switches and longer amplifier devices
  did not change this, so we suspect the difference between the sum and dump node voltages or the
  switch leakage, which will grow at 125 C.
- The stepped transient still stops with a timestep error at tt and -40 C (at 3.9 ns, at node
  vring) with Gear and a 2 ps step.
- The testbench takes far longer than its two-minute budget, because every device of the buffers
  and taps is evaluated at 2 ps steps over 34 segments.
