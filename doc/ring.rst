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
dump node held by a second amplifier at the same voltage. A copy of the sum-node pmos, 7.5 times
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
trim output                        lvt, l=40n, 4 to 30 fins    7.5 times the DAC current into vring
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
  step into vring for the ring gain df/dI. Each segment settles for 0.6 ns and the
  frequency of n0 - n4 is taken over the next 0.6 ns from both crossings.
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

RESULTS_PLACEHOLDER

Open issues
-----------

- The preset fights two stage inverters (the outputs n0 and n4 of the twist), so power-down draws
  a static current through the pull-ups and pull-downs. At the first sizing this was about 0.27 mA
  from vdd with the buffers included.
- The trim DAC compresses at the top codes because the sum-node amplifier runs out of output
  range, and at the first sizing the largest step was 1.7 LSB with one non-monotonic step near
  code 1008. The pass device must be widened or the sum node lowered.
- The testbench takes far longer than its two-minute budget, because every device of the buffers
  and taps is evaluated at 2 ps steps over 34 segments.
