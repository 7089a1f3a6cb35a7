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
     - from the split-load sweep below
   * - PMOS clock loads
     - pmos_lvt nfin=1
     - lower the load while tracking and stay off while holding

The clock pins present about 0.6 fF with the clock low, 1.2 fF at mid-rail and 1.5 fF with the
clock high (tt, 25 C, small-signal at 1 GHz), plus the wire load. The other six taps drive
kobring_tapload, whose gate charge matches one clock pin within 4% (Phase buffers and taps,
section Design).

Split-load sweep
~~~~~~~~~~~~~~~~

benches/div2_sweep.py keeps R1 at 1200 Ohm and sets R2 for each ratio R1:R2, then runs the
divider bench's edge search (0.25 GHz resolution) and its swing check at 5.5 GHz. An unsplit load
has R2 of 1 mOhm. The tables below come from the scanned edge search as it stood then, from 2 to
10 GHz. The search now ends at 3.15 and 6.05 GHz (see Testbench), so a new ``make div2-sweep``
scans that span unless it is given ``--ceiling``.

.. list-table:: Split-load sweep at 0.15 fF a net, R1 = 1200 Ohm, transistors
   :header-rows: 1

   * - corner
     - R1:R2
     - f_low (GHz)
     - f_high (GHz)
     - swing at 5.5 GHz (mV)
   * - tt, 25 C
     - unsplit
     - 2.00
     - 10.00
     - 606
   * - tt, 25 C
     - 8:1
     - 2.00
     - 10.00
     - 582
   * - tt, 25 C
     - 4:1
     - 2.00
     - 10.00
     - 543
   * - tt, 25 C
     - 2:1
     - 2.00
     - 10.00
     - 420
   * - tt, 25 C
     - 1:1
     - 2.00
     - 10.00
     - 123
   * - ss, 125 C
     - unsplit
     - 2.00
     - 10.00
     - 460
   * - ss, 125 C
     - 8:1
     - 2.00
     - 10.00
     - 425
   * - ss, 125 C
     - 4:1
     - 2.00
     - 10.00
     - 379
   * - ss, 125 C
     - 2:1
     - 2.00
     - 10.00
     - 260
   * - ss, 125 C
     - 1:1
     - no division
     - no division
     - 1

Every ratio down to 2:1 divides at every scan point from the 2.0 GHz floor to the 10 GHz
ceiling at both corners, so in this static divider the split does not move the edges that the
specification bounds. An earlier sweep with the ceiling raised to 20 GHz, made when the search
checked only 3.9 GHz and its limits, found the same ratios, the unsplit load included, dividing
at 20 GHz at both corners. A scan of the chosen 4:1 load at tt and 25 C from 10 to 30 GHz in
0.25 GHz steps found no miss. The top-end gain that the reference credits to the split
therefore lies beyond any rate this chain sees.

What the split does change is the hold. The swing falls as R2 grows, and at 1:1 the latch no
longer holds at ss and 125 C. Its outputs sit balanced (1 mV) and it does not divide at any
rate, while at tt the same latch still divides with 123 mV. This is the failure at a hot corner
that a sweep at tt alone would miss. Between 2:1 and 1:1 at ss and 125 C we ran the bench's own
edge search (0.05 GHz) on three more ratios:

- 1.4:1 divides over the whole search.
- 1.25:1 divides from 2.0 up to 5.85 GHz only. The scan's first miss is at 6.10 GHz, full checks
  at 5.88 to 5.97 GHz miss as well, and every scan point from 6.10 to 10 GHz misses.
- 1.15:1 does not divide at 3.9 GHz.

As the hold weakens, the top of the range goes first.

We keep a split, as the specification asks, and choose 4:1. It is the largest split that keeps
more than twice the 150 mV limit at ss and 125 C (379 mV). 2:1 leaves 260 mV there.

At twice the wire load
~~~~~~~~~~~~~~~~~~~~~~

``make div2-sweep CWIRE=0.3e-15`` runs the same sweep with 0.3 fF on every net, both corners at once with one
ngspice each. It took 11.5 minutes of wall time.

.. list-table:: Split-load sweep at 0.3 fF a net, R1 = 1200 Ohm, transistors
   :header-rows: 1

   * - corner
     - R1:R2
     - f_low (GHz)
     - f_high (GHz)
     - swing at 5.5 GHz (mV)
   * - tt, 25 C
     - unsplit
     - 2.00
     - 10.00
     - 605
   * - tt, 25 C
     - 8:1
     - 2.00
     - 10.00
     - 581
   * - tt, 25 C
     - 4:1
     - 2.00
     - 10.00
     - 542
   * - tt, 25 C
     - 2:1
     - 2.00
     - 10.00
     - 418
   * - tt, 25 C
     - 1:1
     - 2.00
     - 10.00
     - 122
   * - ss, 125 C
     - unsplit
     - 2.00
     - 10.00
     - 459
   * - ss, 125 C
     - 8:1
     - 2.00
     - 10.00
     - 425
   * - ss, 125 C
     - 4:1
     - 2.00
     - 10.00
     - 378
   * - ss, 125 C
     - 2:1
     - 2.00
     - 10.00
     - 259
   * - ss, 125 C
     - 1:1
     - no division
     - no division
     - 0

The edges and the failure at 1:1 are as at 0.15 fF, and no swing moved by more than 2 mV. The chosen 4:1
split still holds, with 378 mV at ss and 125 C, 2.5 times the 150 mV limit, and 2:1 still leaves only
259 mV there.

CML2CMOS
--------

Each input is AC-coupled by 10 fF into an inverter self-biased by 1 MOhm from its output. A
second inverter on each side follows, and a weak cross-coupled pair between the two second-stage
outputs pulls them apart and evens the duty. The output inverter drives the counter's clock
inverter, and a matching dummy loads the other side so both DIV2 outputs see the same load. With
the inverter's gain the coupling time constant is about 1.5 ns, which keeps the edges at 0.5 GHz
(1 GHz at the ring).

The output and dummy inverters are nfin=2, the size of the counter's clock inverter. At nfin=6
the output edge was fast enough to drive that inverter's output past the rails, which was one of
the places where the transient stalled (see Simulation notes).

An AC-coupled stage has no defined output when its input is still. A 30 MOhm resistor from the
b input to vss moves that side a few mV off its trip point, so at DC the gain of the three
stages puts the output at a rail. Without it the output rests at mid-supply, the counter's clock
inverters sit at their trip point, and the operating point of the whole IP does not converge.

Counter
-------

The counter is four static master-slave flip-flops on one shared clock pair, written as
transistors. Kit cells would also serve, since the benches rename their devices for the OSDI
model. The counter counts up from 0 and reloads 0 at or above the terminal count (7, 8 or 9), so
any power-up state outside the sequence is left on the next clock. fb_clk is bit 2, buffered, so
it has exactly one rising edge per division cycle.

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

Both storage nodes of every flip-flop lean to vss through 10 MOhm. The operating point then has
no balanced latch, and the count starts from 15 (clock low) or 0 (clock high). Driven alone by a
2.75 GHz clock through 500 Ohm at tt, it gave exactly 8, 9 and 10 clocks between fb_clk edges for
divsel 00, 01 and 10 and drew 11 to 12 uW.

Start from the operating point
------------------------------

The closed loop solves one operating point of the whole IP with .ic on two ring nodes and vctrl,
and then runs a transient without uic. The divider bench starts the same way, from its own
operating point with no .ic, so the chain's start is tested at every corner.

- DIV2 solves to its balanced state, outputs about 0.58 V on both sides at tt. It leaves that
  state on the first clock edges, and every check below starts 4 input cycles after time zero.
- CML2CMOS rests at a rail because of its DC tie.
- The counter rests at 15 or 0 and reloads on the first clock.

We checked the whole IP's transient operating point with the loop bench's own deck (vctrl
0.35 V, band 8, trim 512, tt 25 C). With the blocks as they are now it converges, by source
stepping, to DIV2 balanced, CML2CMOS low and the count at 15. Without the ties in CML2CMOS and
the counter it does not converge at all.

At -40 C the counter's operating point does not converge at any process, even alone with an
ideal clock. Some stack nodes are set only by sub-picoampere leakage there. Every divider deck
therefore sets rshunt=1e10 (10 GOhm from every node to ground, under 0.1 nA at the supply),
which makes it converge at ss, tt and ff. The closed loop at ff (-40 C) will need the same.

Testbench
---------

benches/divider.py drives taps 0 and 4 with trapezoids of ring swing (5/7 of vdd, 30% edges)
through 1 kOhm. DIV2 is loaded by CML2CMOS, and CML2CMOS by an inverter of the counter's clock
input with 1 fF for the flip-flops' clock gates. The chain runs add the counter in the 4.0 GHz
setting (divide by 8) with one INVx2-sized inverter on fb_clk. Each net between blocks carries
the wire load. The decks run on the corner's cells with parallel copies of a device merged into one
device with m (kobring.ngspice.merge_parallel), 83 devices in place of 99 without the counter and 243
in place of 259 with it. This took about 9% off the bench's CPU time (6.4 to 7.3 CPU-minutes a point at
59988be against 7.3 to 8.7 in the sign-off run of a0c22ab), and the four figures came out the same at
all nine points. The operating point can settle in either state of DIV2's latches, and a small change to
the netlist flips it. The CML2CMOS duty printed beside the figures then moves by up to 0.3 points,
because it is read while the coupling capacitors still settle.

- A frequency divides when the differential output has exactly 10 rising edges (25 mV
  hysteresis) in the 20 input cycles after 4 cycles of settling, each two input periods apart
  within half a period. Each run starts from the operating point. This full check is made at
  3.9 GHz first, in the chain run below, and if it fails there both edges are 3.9 GHz.
- Each edge is then scanned from 3.9 GHz toward its search limit in equal steps of at most
  0.25 GHz. The limits lie 10% past the bounds that the rows decide, at 3.15 GHz (3.5 GHz less
  10%) and 6.05 GHz (5.5 GHz plus 10%), which gives 3 points below and 9 above. The points of one
  side share one run. It settles for 4 cycles at 3.9 GHz and then steps the rate, holding each
  point for 6 cycles, and the check above is applied to the last 4 of them (2 output edges). The
  first 2 cycles after a step are left out because the first output edge after a step can land on
  the window's boundary.
- The edge is bisected to 0.05 GHz between the last point of the unbroken passing run from
  3.9 GHz and the first point that fails, with the full check at each bisection point. The
  figure is therefore the last frequency that divides before the first miss going away from
  3.9 GHz. When every scan point divides, the search limit is printed as the figure, and the
  bench says that the scan reached its end.
- Swing is the least peak-to-peak of the differential output over each span of two input
  periods at 3.5, 4.5 and 5.5 GHz. The CML2CMOS duty cycle is taken over the second half of
  the same runs.
- The chain's rate comes from the toggles of fb_clk (0.3 and 0.7 of vdd) over windows of 18
  input cycles, all in one chain run. The run starts from the operating point at 3.9 GHz for the
  24 cycles of the full check, and its rate window starts after 4 cycles. It then steps to 3.5,
  3, 2 and 1 GHz, 20 cycles each, with the window after the first 2. Last, n0 rises once more
  and the clock is held still, and the window is 6 ns from 4 cycles of 3.9 GHz after that edge.
  In the divide-by-8 setting fb_clk toggles every 8 input cycles, so each window holds two or
  three toggles. The 3.9 GHz rate is within 0.2% of 3.9 GHz / 16.

A single check at each search limit would not see a band of missed divisions between the limit
and 3.9 GHz, so both sides are scanned. A band narrower than the scan step can still fall between
two points. The scan shares one run a side, rather than one run a point, to hold the bench's CPU
time, and this also follows the band search, which steps the ring while the divider runs. A
failure that shows only when the divider starts at a given rate is caught by the full check at
3.9 GHz and at the bisection points, but not at the scan points. The swing runs at 3.5, 4.5 and
5.5 GHz make the full check too, and the bench prints it, but it does not set the edges.

The scans stop 10% past the bounds because a figure beyond that decides the rows no
differently. Earlier scans ran to 2 and 10 GHz, and every point there divided at every corner
(see Results), so the edges that the bench prints are now 3.15 and 6.05 GHz in place of 2.0 and
10.0 GHz. A divider whose range ends inside the margin is still bisected and printed as it is.

The chain run replaces six runs from the operating point (3.9 GHz, the still clock, and 1, 2, 3
and 3.5 GHz) and the separate full check at 3.9 GHz. The 2 cycles after each step keep the
toggles of the window clear of clock edges from the rate before. A window that holds only two
toggles measures either the high or the low half of fb_clk, and each half is about 0.2% off the
mean. The high half was 4.7 ps short of 8 input periods in the separate run at 3.5 GHz (ss and
125 C, a43963c). The separate runs all started in the same counter state and read the same half
at every rate, so the two errors cancelled in the ratio. In the chain run the windows fall at
different counts, so low_rate_ratio can now move by up to about 0.4% from the ideal 0.8974. The
divider bench at 01d75ea gave 0.8936 at ss and 125 C and 0.8952 at ff and -40 C, against 0.8972
and 0.8973 at a43963c (``signoff sim signoff/kobring.toml divider --corner ss --at temp=125``,
and ff with ``--at temp=-40``). The row's limit is 0.98. The swing did not move, and the edges
are the new search limits.

The CPU time of a run on the shared machine drifts with the load of the other jobs (one ss,
125 C point of a43963c took 191 s of ngspice CPU in one run and 263 s in another), so we ran
a43963c and 01d75ea side by side, one core each (``-j 1``), on the same two points (the corner
and twice the wire load).

.. list-table:: Divider bench, two points one after the other on one core
   :header-rows: 1

   * - corner
     - a43963c, CPU (min)
     - a43963c, wall (min)
     - 01d75ea, CPU (min)
     - 01d75ea, wall (min)
   * - ss, 125 C
     - 9.05
     - 9.06
     - 6.92
     - 6.93
   * - ff, -40 C
     - 9.21
     - 9.21
     - 7.12
     - 7.13

The bench takes about 23% less CPU and wall time.

Rerun by hand from those runs' folders, side by side on one core each, the chain decks of a43963c
at ss and 125 C took 169 s of CPU and its full check at 3.9 GHz 6 s, against 138 s for the chain
run of 01d75ea. The shorter scans give most of the rest.

Every run uses a largest step of 1.5 ps and nothing else (see Simulation notes). A simulation
that stops, or a measure that finds nothing, fails the bench.

Results
-------

Every figure below is on transistors (schematic with wire loads) from the divider bench as
signoff runs it (``signoff sim signoff/kobring.toml divider --corner C -j 1``), one run per corner
and temperature, with kobring_bias and kobring_tap in place and the scanned edge search from 2 to
10 GHz, before the scans ended at the rows' margin. Each run names its corner and temperature in
the first two columns.

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - f_low_ghz
     - f_high_ghz
     - swing_mv
     - low_rate_ratio
     - CML2CMOS duty (%)
     - DIV2 power (mW)
     - CPU (s)
   * - tt, 0.70 V
     - -40
     - 2.0 (floor)
     - 10.0 (ceiling)
     - 595.7
     - 0.8973
     - 49.8 to 49.9
     - 0.346
     - 425
   * - tt, 0.70 V
     - 125
     - 2.0 (floor)
     - 10.0 (ceiling)
     - 413.7
     - 0.8973
     - 49.6 to 49.7
     - 0.325
     - 431
   * - ss, 0.665 V
     - -40
     - 2.0 (floor)
     - 10.0 (ceiling)
     - 537.7
     - 0.8972
     - 49.8
     - 0.242
     - 414
   * - ss, 0.665 V
     - 125
     - 2.0 (floor)
     - 10.0 (ceiling)
     - 379.0
     - 0.8972
     - 49.6 to 49.7
     - 0.225
     - 395
   * - ff, 0.735 V
     - -40
     - 2.0 (floor)
     - 10.0 (ceiling)
     - 622.6
     - 0.8973
     - 49.8
     - 0.483
     - 404
   * - ff, 0.735 V
     - 125
     - 2.0 (floor)
     - 10.0 (ceiling)
     - 416.9
     - 0.8974
     - 49.8
     - 0.460
     - 383

Every row of the specification for the divider is met at every corner and both temperature
ends. DIV2 divides at every scan point (8 from 3.66 down to 2.0 GHz and 25 from 4.14 up to
10 GHz) and in every full check, so no bisection was needed and the edges are the search
limits. The least swing, 379 mV at ss and 125 C, is 2.5 times the 150 mV limit. The chain ratios are 0 with the clock still and 0.256, 0.512, 0.769 and 0.897 at 1, 2, 3
and 3.5 GHz, which is the ideal count, so the chain neither misses nor adds edges. The duty
cycle is measured at 3.5, 4.5 and 5.5 GHz and stays within 49.6 to 49.9%. DIV2 power is given
at 5.5 GHz. A run took 383 to 431 s of CPU, with other benches running on the same machine.
Before the scan the same runs took 283 to 328 s. Run one after the other at ss and 125 C, the two
scan runs took 83 s of CPU against 33 s for the single full checks at 2.0 and 10 GHz that they
replace. We put the rest of the rise down to the load.

The duty cycle is not a row of the specification. It is printed on each swing line of the bench
and held here against 45 to 55%.

Planted fault
-------------

tests/faults/div2_in_phase.patch clocks the slave in phase with the master, so both latches
track and hold together. The fault is judged by benches/div2_fast.sp (row div2_fast, at -40 and
125 C on every corner), and not by the divider bench, because a fault reruns its row at every
point. The deck drives the taps from n0 and n4 as the bench does, at 5.5 GHz (the upper bound of
the range), and loads DIV2 with CML2CMOS and the counter's clock inverter with 1 fF. It starts from
the operating point with the bench's 1.5 ps step. A loop in its control block reads every time
point of the differential output and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - divides
     - 1 when the output toggles (through +-25 mV) within one period after 4 settling cycles and then exactly 40 times in 39.5 periods, the k-th within a quarter period of k periods after the first, else 0
   * - cycles
     - output cycles checked (20)
   * - period_ps
     - mean output period over those toggles (363.6 ps when it divides)
   * - swing_mv
     - peak-to-peak differential output over the 40 input periods

A pair that follows the clock gives too many toggles, a stalled pair too few, and a free-running
pair more than about 0.6% off half the clock slips off the grid. Each case prints 0 and no
measure can fail. tests/test_div2_fast.py runs the same control block on ideal outputs.

We ran the deck on 01d75ea with ``signoff sim signoff/kobring.toml div2_fast --corner tt,ss,ff
--at temp=-40,125 -j 1``, once on the checkout and once on a copy with the patch applied. Both
gave the figures below in each of two such runs.

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - divides
     - period_ps
     - swing_mv
     - divides, faulty
     - period_ps, faulty
     - swing_mv, faulty
   * - tt
     - -40
     - 1
     - 363.64
     - 596.2
     - 0
     - 181.82
     - 366.7
   * - tt
     - 125
     - 1
     - 363.64
     - 413.9
     - 0
     - 180.73
     - 254.9
   * - ss
     - -40
     - 1
     - 363.64
     - 538.3
     - 0
     - 181.82
     - 322.2
   * - ss
     - 125
     - 1
     - 363.64
     - 379.2
     - 0
     - 196.94
     - 205.6
   * - ff
     - -40
     - 1
     - 363.64
     - 623.2
     - 0
     - 181.82
     - 385.8
   * - ff
     - 125
     - 1
     - 363.64
     - 417.3
     - 0
     - 181.82
     - 262.9

The faulty pair follows the clock at every point (about one output period per input period), so
the row fails everywhere. The swings of the product agree with the divider bench's least swing
(Results) within 0.6 mV. The six runs took 84 to 107 s of CPU in all (14 to 18 s each), against
3.1 to 4.6 CPU-minutes for each point of the divider bench that judged the fault before.

An earlier run of the whole divider bench with the fault, at tt and 25 C, gave 3.9 GHz for both
edges (no division at 3.9 GHz), so divider_low_edge and divider_high_edge fail there as well.
Its chain counted twice as fast at 3.9 GHz (494 MHz on fb_clk), but in proportion at every rate,
so the low-rate row does not see this fault.

Simulation notes
----------------

ngspice stopped with "timestep too small" at clock edges. We traced it to the way ngspice
retries a failed Newton attempt. It cuts the step by 8 and starts again from the last iterate of
the failed attempt. Built-in MOS models predict their own terminal voltages on a retry, but the
OSDI model reads that iterate as it is. Once an attempt has diverged, every retry starts from it,
the model evaluates to NaN, and the step falls to 1e-23 s. The node that ngspice names is only
the first node of the deck (often xbias.pdb). The integration method, tolerances, gmin,
chgtol and the linear solver made no difference.

Two things made the first attempt fail:

- The .ic that started the latches 200 mV apart. It is not a DC solution, so the latches
  snapped at time zero, and a 4 ps step failed there at once. The bench now starts from the
  operating point.
- A step longer than about a third of the fastest edge. The taps, latches and CML2CMOS output
  regenerate in a few ps, and the failures fall where a node is kicked past a rail within one
  step. At ff and -40 C runs failed at 2.5 to 3 ps and one failed at 2 ps, so the bench uses
  1.5 ps.
