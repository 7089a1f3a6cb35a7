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
taken between rising edges of the buffer outputs at ``vdd``/2 and averaged over 4 cycles. The trim
stays at 512, so the spacings are untrimmed.

Every run starts from the operating point with ``rshunt=1e9``, never from initial conditions, so the
bias, the V-to-I and ``vctrl`` start where they settle. The bias stays on throughout. With the bias on,
the trim feeds ``vring`` even while the ring's pd is high, and the operating point with pd high is the
common-mode latch of the even loop, from which the ring never starts. We therefore take the operating
point with pd low and pulse pd for about 20 ps, which starts the ring from a differential state. A
pulse of 80 ps pulls the local bias copy to ``vdd`` and leaves the frequency settling for about 3 ns.

The frequency is read only after 5 cycles of 5.0 GHz from the release. A run whose frequency differs
by more than the tolerance (0.5%) between the two halves of its measured span is thrown away and
repeated with twice the lead, and the bench fails if the ring still drifts after four times the lead.

The band is chosen on the nominal ring (no offsets). Band 15 is run at ``vmid``, a band is guessed
from it with a period linear in the band code (band 0 taken at 2.6 times the period of band 15, as the
nominal ring runs at ss and 125 C), and the guess is walked until two neighbours bracket 5.0 GHz. Band
0 is not run, because its run is twice as long as any other. The one nearer 5.0 GHz at ``vmid`` is kept only if 5.0 GHz lies inside the control window
(0.35 to 0.65 of ``vdd``) on its own runs, and the bench fails otherwise.

Mismatch moves the ring's frequency by several percent, so a seed is placed as the band search would
place it. Its first run is on the nominal band at the nominal ``vctrl``. A seed that misses 5.0 GHz by
more than 0.5% moves to the band that the nominal ring, scaled to the seed's frequency, puts nearest
``vmid``, and ``vctrl`` is then found by a secant search clipped to the window. A search that ends at a
window edge moves the seed one band on in the same direction, and the bench fails when no band is
left. A seed gets at most 8 runs and 2 band moves, and one that drifted once starts its later runs at
the lead that settled it. A seed that is not placed is printed with its run count and the reason. The
spacings are scaled by the measured frequency over 5.0 GHz.

================================ ====================================================================
figure                           meaning
================================ ====================================================================
``error_ps``                     worst departure from 25 ps over every seed and adjacent spacing
``sigma_ps``                     standard deviation of the spacing errors about their per-spacing mean
``systematic_ps``                largest per-spacing mean error over the seeds
``samples``                      seeds run
``band``                         band of the nominal ring
``band_min``, ``band_max``       range of the bands that the seeds used
``vctrl_min_v``, ``vctrl_max_v`` range of the tuned control voltage
``runs``                         runs that went into placing the seeds
``cpu_minutes``                  CPU time of the whole run, ngspice included
================================ ====================================================================

The option ``--blocks`` limits the mismatch to some blocks while every seed keeps its own draws,
which splits the error between the ring and the buffers. The 200-seed run is the same script with
``--samples 200``. A run that stops on a collapsed time step is repeated at 3 ps and then 2 ps steps.
Kit standard cells inside a listed block keep their devices without offsets, because their netlists
use M devices.

Results
~~~~~~~

The sign-off run of 9d853f2, on the present ring (60 fixed fins, 3.5 fF band unit), ran the 20 seeds
four at a time in 14.9 minutes of wall time. The nominal ring chose band 14, with 5.0 GHz at 0.316 V and
94%/V. Seeds 8, 18 and 19 did not oscillate after the pd pulse, and seed 16 ran at 0.795 of the nominal
frequency with no band reaching 5.0 GHz, so the bench gave no figure. The other 16 seeds used bands 12 to 15
and reached 18.6 ps (seed 12 again, spacings alternating between 7 and 44 ps), and only seed 14 stayed within
2.5 ps.

The earlier runs below used the ring, band bank and trim of the commit 9b4b419 (schematic, every block on
transistors). At ss and 125 C the nominal ring runs at 2.31 GHz on band 0 and 5.75 GHz on band 15 at
``vmid``. The bench picked band 13 (4.86 GHz at ``vmid``, 5.22 GHz at 0.65 of ``vdd``, 74%/V), with
5.0 GHz at 0.372 V.

The sign-off run of the bench at ss stopped at its 40-minute limit after 16 of the 20 seeds, so it
gave no figure. Seeds 17 to 20 were then run with the same script and corner outside sign-off. Each
seed took one to three searches and about 2 to 2.5 CPU-minutes, and the nominal ring about 4, so the
whole bench needs about 50 CPU-minutes.

=============================== ========================================================
figure (schematic, ss, 125 C)   value
=============================== ========================================================
worst spacing error             +18.4 ps (seed 12, band 15, spacing 2 to 3)
seeds within 2.5 ps             2 of 19
seed 19                         0.80 of the nominal frequency, no band reaches 5.0 GHz
bands used by the seeds         12 to 15 (nominal 13)
``vctrl`` at 5.0 GHz            0.255 to 0.384 V
=============================== ========================================================

The row fails by a wide margin. The spacings of a bad seed alternate (40, 9, 42, 10, 42, 11, 38 and
10 ps for seed 12 at 5.03 GHz). Its even nodes (``n0``, ``n2``, ``n4``, ``n6``) settle at a mean of
0.250 V and its odd nodes at 0.156 V within about 1 ns of release, while the nominal ring at the same
band and ``vctrl`` keeps both at 0.233 V. Mismatch thus pulls the ring partly into the common-mode
latch of its even loop, which the cross-coupled pairs (a quarter of a stage) do not hold off. The
differential crossings of the ring nodes themselves are off by up to 3 ps, and the buffers turn the
90 mV of common-mode difference between odd and even pairs into the rest, because each input
inverter trips on its own node. Single runs of seed 12 (band 15, 0.35 V) split the cause. With offsets
on the ring and band bank alone, the nodes split by the same 90 mV and the spacings run from 5 to 44
ps. With offsets on the buffers and taps alone, the ring's crossings stay within 0.05 ps of 25 ps and
the buffers give 23.7 to 27.5 ps.

Mismatch also moves the frequency. On seed 1 at band 13 and 0.379 V, offsets on every block gave
4.66 GHz against 5.00 GHz nominal. Offsets on the ring alone gave 4.64 GHz, on the trim alone 4.74
GHz and on the bias alone 5.27 GHz. The seeds needed bands 12 to 15, and seeds that land on band 15
have no band left above them.

An earlier run on a stand-in ring, with offsets on the buffers and taps alone, gave 1.74 ps
(``sigma_ps`` 0.56 ps, ``systematic_ps`` 0.21 ps, 20 seeds).
