Divider chain
=============

The feedback path divides the ring by 16, 18 or 20 in three blocks. DIV2 is a CML master-slave
divide-by-two clocked by taps 0 and 4. CML2CMOS restores full swing from its outputs, and the
counter divides that by 8, 9 or 10 to give fb_clk.

DIV2
----

Each latch has a tail mirrored from a local reference leg, a pair of clock switches, an input
pair and a hold pair. The loads are split as in "A Study of a 10-40 GHz Divide-by-Two for High-Frequency PLLs"
(section 2.1). R1 runs from vdd to the output, and R2 separates the output from the drain of
the hold pair, which lowers the hold pair's gain at large swing. The slave's output, crossed,
drives the master's input pair.

We take the PMOS clock devices of section 2.2 as one pmos_lvt across each R1, gated by the
opposite clock phase, so it conducts only while its latch tracks. The clock itself is DC-coupled
at full swing from the taps. The reference's AC coupling and near-threshold clock bias are not
used, because such a latch free-runs when the input is slow. With a still clock one latch
holds, so the divider is static.

The swing is the tail current times the load, and the hold gain is the hold pair's gm times the
load. The loads carry the resistor spread of ±20%, while nbias comes from a beta multiplier that
has none. With the tails on nbias, the latch stopped holding at ss and 125 C with R at 0.9 of
nominal or below. The tails therefore mirror a local leg, a resistor Rref of the loads' kind from
vdd into one tail unit as a diode, which passes (vdd - Vgs)/Rref. The tail current then rises as R
falls. At ss and 125 C it rises by 19% from R at 1.2 to R at 0.8 (operating point with the clock
still), short of the 50% of 1/R, because the diode's Vgs rises with its current and the tails'
drains sit lower at the higher current. The hold pairs were widened to 40 fins a side for the rest.
At their lower current density gm follows the current more closely, so the hold gain falls less
with R. In a hand-run deck of the bias and DIV2 alone, with a rail-to-rail clock at 4 GHz at ss and
125 C with R and C at 0.8 (transistors), the leg alone left the latch balanced, 40-fin hold pairs on
nbias gave 290 mV of swing, and both together 340 mV.

In power-down the bias block clamps nbias to vss, which turns off Nen and lets Ren pull en to vdd.
That opens the leg's pmos switch, and Nclr holds the tails' gate at vss, because the open switch
still leaks a few hundred nA at 125 C, which the tails would mirror 15 times. DIV2 then draws at
most 0.3 uA at 125 C (operating point with pd high, tt, ss and ff), against 3 to 6 uA without
Nclr and 0.1 to 0.25 uA with the tails on nbias.

The tails take the leg through a local RC filter (10 kOhm, 100 fF), because they kick their gates
on every clock edge.

.. list-table:: DIV2 sizes
   :header-rows: 1

   * - device
     - size
     - reason
   * - tail
     - nmos_lvt l=40n nfin=4 m=15
     - 15 units of the leg's diode, about 240 uA a latch at tt and 25 C, as on nbias before
   * - Rref
     - 18 kOhm
     - 18 uA in the leg at tt and 25 C, which keeps the tail current of nbias at tt
   * - leg diode
     - nmos_lvt l=40n nfin=4
     - one tail unit
   * - leg switch
     - pmos_lvt nfin=16
     - drops about 10 mV, so the leg's voltage is vdd less one Vgs
   * - Ren, Nen
     - 200 kOhm, nmos_lvt l=40n nfin=4 on nbias
     - Nen sinks about five times Ren's current, so en is within 30 mV of vss while the bias runs
   * - Nclr
     - nmos_lvt l=20n nfin=1
     - holds the tails' gate at vss in power-down
   * - clock switches
     - nmos_slvt nfin=12
     - low drop, so the tail keeps its headroom at ss and 0.665 V
   * - input pair
     - nmos_slvt nfin=12
     - tracks within half a period at 10 GHz
   * - hold pair
     - nmos_slvt nfin=20, two instances a side
     - low current density for gm/Id, so the hold gain stays above 1 at ss and 125 C with R at 0.8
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
has R2 of 1 mOhm. The sweep keeps its own search from 2 to 10 GHz (``--ceiling`` moves the top),
wider than the divider bench's, because it compares whole ranges. ``RSCALE`` sets R at both corners
(``make div2-sweep RSCALE=0.8``), and without it each corner keeps its own.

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

At both ends of the resistor spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweeps above were made with the tails on nbias, the hold pairs at 20 fins and the taps driven
at 5/7 of vdd. We ran it again at 88426bb, with the tails on the local leg, the hold pairs at 40 fins
and the taps at the ring's supply, with R at each end of the spread at both corners (``make div2-sweep
RSCALE=0.8 JOBS=2`` and ``RSCALE=1.2``, C at the corner's own). They took 3.6 and 4.0 minutes of wall
time and 6.7 and 7.3 CPU-minutes.

.. list-table:: Split-load sweep with R at 0.8, 0.15 fF a net, R1 = 1200 Ohm before the spread, transistors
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
     - 548
   * - tt, 25 C
     - 8:1
     - 2.00
     - 10.00
     - 536
   * - tt, 25 C
     - 4:1
     - 2.00
     - 10.00
     - 516
   * - tt, 25 C
     - 2:1
     - 2.00
     - 10.00
     - 435
   * - tt, 25 C
     - 1:1
     - 2.00
     - 10.00
     - 184
   * - ss, 125 C
     - unsplit
     - 2.00
     - 10.00
     - 383
   * - ss, 125 C
     - 8:1
     - 2.00
     - 10.00
     - 364
   * - ss, 125 C
     - 4:1
     - 2.00
     - 10.00
     - 337
   * - ss, 125 C
     - 2:1
     - 2.00
     - 10.00
     - 257
   * - ss, 125 C
     - 1:1
     - no division
     - no division
     - 1

.. list-table:: Split-load sweep with R at 1.2, 0.15 fF a net, R1 = 1200 Ohm before the spread, transistors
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
     - 634
   * - tt, 25 C
     - 8:1
     - 2.00
     - 10.00
     - 621
   * - tt, 25 C
     - 4:1
     - 2.00
     - 10.00
     - 598
   * - tt, 25 C
     - 2:1
     - 2.00
     - 10.00
     - 485
   * - tt, 25 C
     - 1:1
     - 2.00
     - 10.00
     - 128
   * - ss, 125 C
     - unsplit
     - 2.00
     - 10.00
     - 508
   * - ss, 125 C
     - 8:1
     - 2.00
     - 10.00
     - 485
   * - ss, 125 C
     - 4:1
     - 2.00
     - 10.00
     - 447
   * - ss, 125 C
     - 2:1
     - 2.00
     - 10.00
     - 330
   * - ss, 125 C
     - 1:1
     - no division
     - no division
     - 1

Every ratio down to 2:1 divides over the whole scan at both ends, and 1:1 still stops holding at ss and
125 C. At R 1.2, 2:1 would keep 330 mV there, but at R 0.8 it keeps 257 mV, under twice the limit.
4:1 keeps 337 mV at R 0.8 and 447 mV at R 1.2, so it stays the largest split that holds twice the
150 mV limit over the spread, and we keep it. The same sweeps at d062a02, which lacked only Nclr,
differed by at most 1 mV.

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

benches/divider.py drives taps 0 and 4 with trapezoids from 0 V to the ring's supply vring (30%
edges) through 1 kOhm. vring comes from an operating point of the ring at the bench's corner, with
every node tied to n0, vctrl at vdd/2, band 15 and the trim at mid-code, as in the latch deck of
the ring notes (Latch condition). It is 0.360 V at ss and 125 C against 0.475 V (5/7 of vdd) that
the bench used before, and the operating point takes about 1.5 s of CPU. The bench prints it as
vring_v. DIV2 is loaded by CML2CMOS, and CML2CMOS by an inverter of the counter's clock
input with 1 fF for the flip-flops' clock gates. The chain runs add the counter in the 4.0 GHz
setting (divide by 8) with one INVx2-sized inverter on fb_clk. Each net between blocks carries
the wire load. The decks run on the corner's cells with parallel copies of a device merged into one
device with m (kobring.ngspice.merge_parallel), at 59988be 83 devices in place of 99 without the counter and 243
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

Every figure below is on transistors (schematic with wire loads) from the divider bench at 88426bb,
in one command, ``signoff sim signoff/kobring.toml divider div2_fast --corner tt,ss,ff -j 2``. It ran
each corner at -40 and 125 C for the specification's rows, each corner at 125 C with 0.3 fF a net
for the rows at twice the wire load, and ss at 125 C with R at 0.8 and C at 0.8 and 1.2 for the rows
at the slow crossing. The taps swing from 0 V to the ring's supply at each point. DIV2 divided at
every scan point at every point, so f_low_ghz and f_high_ghz are the scans' ends (3.15 and
6.05 GHz) everywhere and are left out of the table.

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - R
     - C
     - cwire (fF)
     - vring (V)
     - swing_mv
     - low_rate_ratio
     - CML2CMOS duty (%)
     - DIV2 power (mW)
     - CPU (min)
   * - tt
     - -40
     - 1.0
     - 1.0
     - 0.15
     - 0.4782
     - 586.8
     - 0.8947
     - 49.9
     - 0.345
     - 2.39
   * - tt
     - 125
     - 1.0
     - 1.0
     - 0.15
     - 0.3668
     - 481.2
     - 0.8944
     - 49.6 to 49.7
     - 0.317
     - 2.40
   * - ss
     - -40
     - 1.2
     - 1.2
     - 0.15
     - 0.4746
     - 522.8
     - 0.8939
     - 49.9
     - 0.242
     - 2.79
   * - ss
     - 125
     - 1.2
     - 1.2
     - 0.15
     - 0.3601
     - 447.4
     - 0.8936
     - 49.6 to 49.7
     - 0.224
     - 2.78
   * - ff
     - -40
     - 0.8
     - 0.8
     - 0.15
     - 0.4818
     - 638.4
     - 0.8953
     - 49.8
     - 0.493
     - 2.21
   * - ff
     - 125
     - 0.8
     - 0.8
     - 0.15
     - 0.3749
     - 499.7
     - 0.8962
     - 48.8 to 49.6
     - 0.448
     - 2.17
   * - tt
     - 125
     - 1.0
     - 1.0
     - 0.3
     - 0.3668
     - 480.7
     - 0.8945
     - 49.7 to 49.8
     - 0.317
     - 2.46
   * - ss
     - 125
     - 1.2
     - 1.2
     - 0.3
     - 0.3601
     - 446.7
     - 0.8939
     - 49.6 to 49.7
     - 0.224
     - 2.47
   * - ff
     - 125
     - 0.8
     - 0.8
     - 0.3
     - 0.3749
     - 499.4
     - 0.8963
     - 49.3 to 49.6
     - 0.448
     - 2.34
   * - ss
     - 125
     - 0.8
     - 0.8
     - 0.15
     - 0.3709
     - 337.0
     - 0.8933
     - 49.9 to 50.0
     - 0.268
     - 2.20
   * - ss
     - 125
     - 0.8
     - 1.2
     - 0.15
     - 0.3709
     - 336.7
     - 0.8934
     - 49.8 to 49.9
     - 0.268
     - 2.57

Every divider row is met at every point. The least swing is 336.7 mV at ss and 125 C with R at 0.8
and C at 1.2, 2.2 times the 150 mV limit, and 447.4 mV at the ss corner itself. signoff sim also ran
the crossing rows at tt and ff, because it takes the corners given to it and not the rows' own
(428.5 mV at tt and 499.3 mV at ff, both met), while signoff run takes them at ss alone. The chain
ratios are the ideal counts within the 0.4% that the chain run allows (0.8933 to 0.8963 against
0.8974). DIV2 power is given at 5.5 GHz. A point took 2.2 to 2.8 CPU-minutes with other benches
running on the machine, and the whole command 2247 s of CPU and 1194 s of wall time. The same
command at d062a02, which lacked only Nclr, gave the same figures within 0.3 mV.

Run side by side on one core each at ss and 125 C, the bench of a5236b4 (tails on nbias, taps at
5/7 of vdd) took 2.18 and 2.35 CPU-minutes for the corner and twice the wire load, and this revision
2.35 and 2.40, with 2.26 and 2.19 for the two crossing points. The ring's operating point takes
about 1.5 s of each. Before the tails followed R, the bench gave 379.0 mV at ss and 125 C and no
division there with R at 0.9 or below (Crossing corners, section Divider).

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

We ran the deck at 88426bb, the product in the command of Results (``signoff sim
signoff/kobring.toml divider div2_fast --corner tt,ss,ff -j 2``) and a copy with the patch applied
alone (``signoff sim signoff/kobring.toml div2_fast --corner tt,ss,ff -j 2``), and d062a02, which
lacked only Nclr, gave the same figures within 0.2 mV.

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
     - 587.2
     - 0
     - 194.27
     - 588.1
   * - tt
     - 125
     - 1
     - 363.64
     - 482.1
     - 0
     - 181.82
     - 292.7
   * - ss
     - -40
     - 1
     - 363.64
     - 523.4
     - 0
     - 181.82
     - 318.9
   * - ss
     - 125
     - 1
     - 363.64
     - 448.5
     - 0
     - 181.82
     - 264.0
   * - ff
     - -40
     - 1
     - 363.64
     - 640.5
     - 0
     - 184.04
     - 639.5
   * - ff
     - 125
     - 1
     - 363.64
     - 500.5
     - 0
     - 181.82
     - 312.2

The faulty pair follows the clock at every point (about one output period per input period), so
the row fails everywhere. The swings of the product agree with the divider bench's least swing
(Results) within 2.1 mV, although the deck drives the taps at 5/7 of vdd and the bench at the
ring's supply. The six faulty runs took 82 s of CPU in all (about 14 s each), against 2.2 to 2.8
CPU-minutes for each point of the divider bench.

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
