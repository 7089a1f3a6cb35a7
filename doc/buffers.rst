Phase buffers and taps
======================

Every ring node pair feeds one phase buffer (kobring_obuf) and one tap (kobring_tap). Both sense
``n(k)`` against ``n(k+4)``, so the decision is taken on the differential crossing, whose slope is twice
that of one node, and the common-mode level of the ring drops out. The two blocks share one input
stage, so every ring node sees the same load: the ``in`` pin of one block and the ``inb`` pin of
another, for each kind.

Design
------

The input stage is a pair of inverters, one on ``in`` and one on ``inb``, running from ``vdd``. A
cross-coupled pair of single-fin inverters joins their outputs (``x`` and ``xb``), so the stage
switches on the differential crossing. Mismatch is drawn per device instance, so every sensitive
device of the phase buffer is split into single-fin instances:

======================= ============================= ==========================================
position                phase buffer                  reason
======================= ============================= ==========================================
input pull-down         16 x nmos_lvt nfin=1 a side   starts the rising output edge (through xb)
input pull-up           4 x pmos_lvt nfin=1 a side    weak, which also lowers the trip point
cross-coupled pair      2 instances of each device    half the input pull-up
lane driver on xb       16 x pmos_lvt, 8 x nmos_lvt   its pull-up sets the 50% crossing into the lane
dummy driver on x       one pmos nfin=16, one nmos 8  equal load on x and xb, output left open
======================= ============================= ==========================================

The output is taken from ``xb`` through a single driver stage, so the rising output edge follows
the fast pull-down of ``xb`` and passes only one more stage. We chose this after a sensitivity run
at ss and 125 C that applied 15 mV to one instance at a time (schematic). In the first version,
with a 4-instance input, a gain stage and a single-instance driver on ``x``, the driver's pull-up
alone moved the edge by 1.1 ps and the edge sigma was 1.5 ps. The present version gives 0.53 ps
(0.75 ps for a spacing) from the buffer alone. The largest remaining terms are the input pull-down
(0.10 ps an instance) and the driver pull-up (0.055 ps an instance).

The tap has the same input fins, so every ring node sees one load, but its devices are lumped into
fewer instances (four nfin=4 pull-downs and two nfin=2 pull-ups a side), because its timing never
reaches a phase output. It drives its output from ``xb`` with an nfin=4 inverter.

Taps 0 and 4 clock kobring_div2. The other six drive kobring_tapload, which stands for one clock pin
of the divider (two nmos_slvt nfin=12 switch gates and two pmos_lvt nfin=1 load gates). The replica
is an inverter of nmos_slvt nfin=17 and pmos_lvt nfin=2, so every device has a DC path. An earlier
replica tied drain, source and bulk to one rail, which left its internal nodes singular in every
ring and loop run. The inverter's Miller charge is counted in its sizing. We compared the charge
drawn by one divider clock pin and by the replica over each edge of a 5.0 GHz clock with 15 ps
edges, with the divider running on its own bias (transistors, one short run a point):

============ ================= ================ ==========
point        divider ckp pin   kobring_tapload  difference
============ ================= ================ ==========
tt, 25 C     0.801 fC          0.809 fC         +1.0 %
ss, -40 C    0.654 fC          0.667 fC         +2.0 %
ss, 125 C    0.668 fC          0.671 fC         +0.4 %
ff, -40 C    0.981 fC          1.013 fC         +3.3 %
ff, 125 C    0.980 fC          1.002 fC         +2.2 %
============ ================= ================ ==========

The falling edges return the same charge within 0.002 fC. The first replica drew 0.906 fC at tt
and 25 C, 13% more than the pin.

============= ======================= ========================================
block         ports                   load
============= ======================= ========================================
kobring_obuf  in inb out vdd vss      20 fF and one inverter of four INVx2
kobring_tap   in inb out vdd vss      divide-by-two clock input (ckp or ckn)
============= ======================= ========================================

``out`` is in phase with ``in`` in both blocks.

Block figures
-------------

The block testbench (benches/buffer.py) drives ``in`` and ``inb`` with complementary 5.0 GHz pulses of
0.45 V and 50 ps edges through 2 kOhm each. The buffer drives its lane load, the lane inverter sits
on its own supply, and the tap drives 3 fF. Delay runs from the input crossing to ``out`` at
``vdd``/2. Input capacitance is the charge drawn over each input edge divided by the swing, so it
includes the Miller charge. Power is the block's own supply at 5.0 GHz.

All figures are schematic runs at 5.0 GHz with a 0.45 V drive.

======== ====== ========== ========= ========== ========= ======= ======== ========
process  temp   obuf delay tap delay obuf duty  tap duty  Cin     obuf P   tap P
         (C)    (ps)       (ps)      (%)        (%)       (fF)    (uW)     (uW)
======== ====== ========== ========= ========== ========= ======= ======== ========
tt       25     37.1       26.3      54.2       48.3      1.16    84.4     28.9
tt       -40    36.8       26.4      53.7       48.3      1.15    81.9     26.7
tt       125    36.4       25.5      55.1       48.5      1.18    90.5     34.0
ss       -40    41.7       30.3      56.0       48.7      1.01    66.0     18.9
ss       125    41.2       29.9      57.7       48.6      1.04    69.9     23.2
ff       -40    32.8       23.4      51.8       47.8      1.32    104.8    40.5
ff       125    32.2       22.3      53.3       48.2      1.35    118.1    51.5
======== ====== ========== ========= ========== ========= ======= ======== ========

``in`` and ``inb`` of the buffer and ``in`` of the tap agree within 0.01 fF at every corner. Each ring
node therefore carries about 4.6 fF at tt from two buffers and two taps, and the ring must be sized
for it. At tt and 5.0 GHz eight buffers take 0.68 mW and eight taps 0.23 mW, against budgets of
1.2 mW and 0.4 mW.

The buffer's duty is above 50% because only the rising output edge was optimised. The phase is carried
by rising edges alone, so the duty does not enter the spacing. A ``pmos_rvt`` input pull-up was tried
on the first version to centre the trip point. It moved the duty toward 50% but added 6 ps of delay,
so it was not kept.

We run the testbench at 2 ps steps (100 a cycle). At 4 ps steps ngspice stopped on a collapsed time
step at -40 C (tt and ss), with the trouble reported at the input node.

Phase spacing
-------------

benches/spacing.py builds the bias, ring, band bank and trim with eight phase buffers and eight taps,
each buffer with its lane load and each tap with 3 fF for the divide-by-two clock input. Every device
of those blocks is written as its own instance with a ``delvtrand`` drawn from a normal distribution
of 15 mV, by ``numpy.random.default_rng(seed)`` in a fixed order, seeds 1 to 20. The spacings are
taken between rising edges of the buffer outputs at ``vdd``/2 and averaged over 6 cycles after 8
cycles of settling.

The band is the one whose nominal ring (no offsets) runs nearest 5.0 GHz at ``vmid``, found by
bisection on the band code, and the trim stays at 512. For each seed ``vctrl`` is set by a secant
search to 5.0 GHz within 0.5%, starting from the last seed's value, and the spacings are scaled by
the measured frequency over 5.0 GHz. Every run starts from initial conditions with the ring supply
preset to its last settled value, because the supply takes tens of cycles to settle and the
operating point with the ring's preset asserted does not always converge.

================================ ====================================================================
figure                           meaning
================================ ====================================================================
``error_ps``                     worst departure from 25 ps over every seed and adjacent spacing
``sigma_ps``                     standard deviation of the spacing errors about their per-spacing mean
``systematic_ps``                largest per-spacing mean error over the seeds
``samples``, ``band``            seeds run and the band used
``vctrl_min_v``, ``vctrl_max_v`` range of the tuned control voltage
``cpu_minutes``                  CPU time of the whole run, ngspice included
================================ ====================================================================

The option ``--blocks`` limits the mismatch to some blocks while every seed keeps its own draws,
which splits the error between the ring and the buffers. The 200-seed run is the same script with
``--samples 200``. A run that stops on a collapsed time step is repeated at 3 ps and then 2 ps steps.
Kit standard cells inside a listed block keep their devices without offsets, because their netlists
use M devices.

Results
~~~~~~~

The ring, band and trim were still being sized while these runs were made, and the ring at that time
did not reach 5.0 GHz at ss with the present buffer load (band 15 gave 4.46 GHz at ``vmid`` and
4.78 GHz at 0.632 V, so the bench stopped with an error). The buffer contribution was therefore measured on a stand-in: the ring and trim
netlists as they stood earlier in the day, with the ring's fixed supply source raised from 24 to 96
fins so that band 15 runs near 5.0 GHz. Offsets were applied to the buffers and taps only
(``--blocks obuf,tap``), and the tolerance was widened to 3% because this ring's gain is low. Its
runs landed at 4.85 to 4.89 GHz and were scaled to 5.0 GHz.

=============================== ==========
figure (schematic, ss, 125 C)   value
=============================== ==========
``error_ps``                    1.74
``sigma_ps``                    0.56
``systematic_ps``               0.21
``samples``                     20
``cpu_minutes``                 14.2
=============================== ==========

The buffers alone use 1.74 ps of the specification's 2.5 ps. With the first buffer version, two
seeds with every block carrying offsets (on an earlier ring) gave 4.9 and 6.0 ps, while three seeds
with offsets on the buffers and taps alone gave 3.2 to 3.9 ps. The rest comes from the ring, whose
stage devices are single instances. The whole bench, with every block carrying offsets on the final
ring, has not been run yet.
