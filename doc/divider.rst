Divider chain
=============

The feedback path divides the ring by 16, 18 or 20 in three blocks. DIV2 is a CML master-slave
divide-by-two clocked by taps 0 and 4. CML2CMOS restores full swing from its outputs, and the
counter divides that by 8, 9 or 10 to give fb_clk.

DIV2
----

Each latch has a tail mirrored from nbias, a pair of clock switches, an input pair and a hold
pair. The loads are split as in "A Study of a 10-40 GHz Divide-by-Two for High-Frequency PLLs"
(section 2.1). R1 runs from vdd to the output, and R2 separates the output from the drain of
the hold pair, which lowers the hold pair's gain at large swing. The slave's output, crossed,
drives the master's input pair.

We take the PMOS clock devices of section 2.2 as one pmos_lvt across each R1, gated by the
opposite clock phase, so it conducts only while its latch tracks. The clock itself is DC-coupled
at full swing from the taps. The reference's AC coupling and near-threshold clock bias are not
used, because such a latch free-runs when the input is slow. With a still clock one latch
holds, so the divider is static.

The tails take nbias through a local RC filter (10 kOhm, 100 fF). The tails kick their gates on
every clock edge, and without the filter that charge would reach the shared nbias line.

.. list-table:: DIV2 sizes
   :header-rows: 1

   * - device
     - size
     - reason
   * - tail
     - nmos_lvt l=40n nfin=4 m=15
     - 300 uA a latch at tt, same device as the nbias diode
   * - clock switches
     - nmos_slvt nfin=12
     - low drop, so the tail keeps its headroom at ss and 0.665 V
   * - input pair
     - nmos_slvt nfin=12
     - tracks within half a period at 10 GHz
   * - hold pair
     - nmos_slvt nfin=20
     - low current density for gm/Id, so the hold gain stays above 1 at ss and 125 C
   * - R1, R2
     - 1200 Ohm, 300 Ohm (4:1)
     - chosen from the hold check at ss and 125 C (below)
   * - PMOS clock loads
     - pmos_lvt nfin=1
     - lower the load while tracking and stay off while holding

The first cut used nmos_lvt and R1:R2 = 830:415 Ohm (2:1). It met every row at tt but did not
hold at ss and 125 C. The outputs sat balanced and the swing was 0 mV. The stack of tail,
clock switch and pair left the tail about 90 mV, so its current fell to about 175 uA, and the
split load took the rest of the hold gain. A DC hold check at ss and 125 C (clock held still,
outputs started 200 mV apart) gave these held differences:

.. list-table:: Hold check, ss, 0.665 V, 125 C, nmos_slvt pairs and switches
   :header-rows: 1

   * - R1 (Ohm)
     - R2 (Ohm)
     - held difference (mV)
   * - 1000
     - 500
     - 91
   * - 1000
     - 250
     - 145
   * - 1000
     - unsplit
     - 184
   * - 1200
     - 600
     - 139
   * - 1200
     - 300
     - 204
   * - 1400
     - 350
     - 240

We chose 1200:300. It keeps a split, which the reference credits with a wider range, and holds
about 200 mV single-ended at the worst corner. A smaller R2 holds more strongly still, and the
sweep below is meant to show what the split buys at the top of the range.

The clock pins present about 0.6 fF with the clock low, 1.2 fF at mid-rail and 1.5 fF with the
clock high (tt, 25 C, small-signal at 1 GHz), plus the wire load. A dummy load for the other
six taps should be the same devices: two nmos_slvt nfin=12 gates and two pmos_lvt nfin=1 gates.

CML2CMOS
--------

Each input is AC-coupled by 10 fF into an inverter self-biased by 1 MOhm from its output. A
second inverter on each side follows, and a weak cross-coupled pair between the two second-stage
outputs pulls them apart and evens the duty. The output inverter (nfin=6) drives the counter,
and a matching dummy loads the other side so both DIV2 outputs see the same load. With the
inverter's gain the coupling time constant is about 1.5 ns, which keeps the edges at 0.5 GHz
(1 GHz at the ring).

Duty at tt, measured over the second half of a 46-cycle run: 47.9% at 5.5 GHz and 44.8% at
10 GHz, and 45.0 to 47.3% at ss and 125 C. The 5.5 GHz point at ss and 125 C sits on the 45%
line, so the duty has no margin there yet.

Counter
-------

The counter is four static master-slave flip-flops on one shared clock pair, written as
transistors (the kit's cell netlists use M devices, which the OSDI models do not take). It
counts up from 0 and reloads 0 at or above the terminal count (7, 8 or 9), so any power-up
state outside the sequence is left on the next clock. fb_clk is bit 2, buffered, so it has
exactly one rising edge per division cycle.

.. list-table:: divsel
   :header-rows: 1

   * - divsel[1:0]
     - division
     - sequence
   * - 00
     - 8
     - 0 to 7
   * - 01
     - 9
     - 0 to 8
   * - 10
     - 10
     - 0 to 9 (11 also divides by 10)

With an ideal 2.75 GHz clock at tt it divided by exactly 8, 9 and 10 and drew 16 uA (11 uW).

Testbench
---------

benches/divider.py drives taps 0 and 4 with trapezoids of ring swing (5/7 of vdd, 30% edges)
through 1 kOhm. DIV2 is loaded by CML2CMOS and CML2CMOS by the counter's clock inverter. The
chain runs add the counter in the 5.0 GHz setting with one INVx2-sized inverter on fb_clk.

- A frequency divides when the differential output has exactly 20 rising edges (25 mV
  hysteresis) in the 40 input cycles after 6 cycles of settling, each two input periods apart
  within half a period. The edges come from bisection to 0.05 GHz between 3.9 GHz and the
  search limits 2.0 and 10.0 GHz. A limit that divides is printed as the figure.
- Swing is the least peak-to-peak of the differential output over each span of two input
  periods at 3.5, 4.5 and 5.5 GHz.
- The chain's rate is counted on fb_clk over 44 input cycles after 26 cycles of settling, with
  the clock still and at 1, 2, 3, 3.5 and 3.9 GHz.
- The latches start 200 mV apart (.ic), because a noiseless deck can sit at the balanced point.
  The chain runs start from rest (uic) because the counter leaves the operating point no unique
  answer.
- ngspice stalls ("timestep too small") on the kit models at some clock edges when the largest
  step exceeds about 2 to 3 ps. The bench retries each run with largest steps of 5, 2.5, 1.5 and
  1 ps and prints each retry.

Results
-------

The bias and tap blocks had not landed, so every run below used stand-ins in the run folder
(an ideal 20 uA into the nbias diode, and a PMOS-pair tap with three inverters). The figures
must be taken again with kobring_bias and kobring_tap.

Full bench, first cut (nmos_lvt, 830:415 Ohm), transistors:

.. list-table::
   :header-rows: 1

   * - corner
     - f_low_ghz
     - f_high_ghz
     - swing_mv
     - low_rate_ratio
     - CPU (s)
   * - tt, 0.70 V, 25 C
     - 2.00 (search floor)
     - 10.00 (search ceiling)
     - 307.8
     - 0.8975
     - 526
   * - ss, 0.665 V, 125 C
     - 3.9 (does not divide)
     - 3.9 (does not divide)
     - 0
     - not completed
     - stopped

The chain ratios at tt were 0 (clock still), 0.256, 0.513, 0.769 and 0.898 at 1, 2, 3 and
3.5 GHz. That is the ideal 1/20 count, so the counter neither misses nor adds edges.

Spot checks of the current design (nmos_slvt, 1200:300 Ohm), DIV2 with its load:

.. list-table::
   :header-rows: 1

   * - corner
     - input (GHz)
     - divides
     - swing (mV)
     - DIV2 power (mW)
   * - tt, 0.70 V, 25 C
     - 5.5
     - yes
     - 543
     - 0.334
   * - tt, 0.70 V, 25 C
     - 10.0
     - yes
     - 540
     - 0.331
   * - ss, 0.665 V, 125 C
     - 3.9
     - yes
     - 405
     - 0.237
   * - ss, 0.665 V, 125 C
     - 5.5
     - yes
     - 406
     - 0.236

The full bench has not been run on the current design at any corner, and nothing has been run
at ff or at -40 C. The split-load sweep (benches/div2_sweep.py, ratios unsplit, 4:1, 2:1 and
1:1 at R1 = 1200 Ohm, tt and ss at 125 C) is written but has not been run, so its table is not
yet here. The hold check above is what the ratio rests on for now.

A whole bench run took 526 s of CPU at tt, against a budget of about 300 s. Most of the excess
comes from the stalled steps, which force every run down to a largest step of 1.5 to 2.5 ps.
