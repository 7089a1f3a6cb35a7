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

benches/spacing.py builds the oscillator with the loads that kobring_top gives it: the bias, ring, band
bank and trim, eight phase buffers each with its lane load, and eight taps. Taps 0 and 4 clock
kobring_div2, whose ``nbias`` comes from the bias block and whose outputs drive kobring_cml2cmos. A
2-fin inverter, as at the counter's clock input, loads the CML-to-CMOS output. The other six taps drive
kobring_tapload. Every device of those blocks is written as its own instance with a ``delvtrand`` drawn
from a normal distribution of 15 mV, by ``numpy.random.default_rng(seed)`` in a fixed order, seeds 1
to 20. The divider, its CML-to-CMOS stage and the six replicas draw after every other block, so the
older blocks keep the draws they had before these loads were added. The trim stays at 512, so the
spacings are untrimmed.

Each seed's first run starts from the IP's full power-down. Its operating point is taken with one pd
source high on the bias and the ring, so ``nbias`` is clamped and the trim and the divider are off, and
pd falls at 50 ps. The ring must then oscillate at full swing. The test starts 10 cycles of 5.0 GHz
after release, at the next rising zero crossing of ``n0 - n4``, and holds over the 8 whole cycles that
follow:

- every half cycle of ``n0 - n4`` peaks at 80% of the mean ``vring`` over those cycles or more,
- the rising edges of the eight phase outputs at ``vdd``/2 come in the order 0 to 7 with none missing.

The record ends 15 periods after the test starts, so a ring slower than about 0.6 of 5.0 GHz fails it.
A seed that fails is counted as latched and is not placed. The bias takes up to 34 ns to settle
(bias_settle), and in the start run the ring still runs well under its settled frequency (the nominal
ring on the present cut at 3.62 GHz, where it settles at 5.0 GHz). The nominal ring's own start on the
same band and ``vctrl`` is run once, and a seed's frequency over its start, referred to it, is the
estimate that places the seed's first measuring run.

Every later run takes its operating point with pd low, where the bias is settled, so the frequency
holds from the start. The ring alone would rest at its metastable point there, so ``n0`` is held at 0 V
and ``n4`` at ``vdd``/2 for the operating point only, as in the fit and loop benches. We first took the
operating point with the bias on and only the ring's pd high, the ring's own preset. That is no state
of the IP, it is the common-mode latch on the present ring, and it did not converge for the nominal ring
at ff and -40 C (see Results). The spacings are taken between rising edges of the buffer outputs at
``vdd``/2, over the 8 whole cycles of ``n0 - n4`` that follow the first rising zero crossing 20 cycles of
5.0 GHz after the start. The same full-swing and order test is applied to those cycles, and a seed that
fails it in any run is latched as well. The record holds 10 periods after the lead, so a run far from 5.0 GHz
may hold fewer cycles. It is then judged and measured over the 4 or more it holds and gives only its
frequency. The phase outputs lag ``n0 - n4`` by the buffer delay, so a run about 8% or more under
5.0 GHz may close its eighth cycle of them after the record ends, and it too gives only its frequency.
A run within the tolerance of 5.0 GHz always holds its 8 cycles, and the bench fails if it does not. A run whose frequency differs by more than the tolerance (0.5%) between the two halves of
its 8 cycles is thrown away and repeated with twice the lead, and the bench fails if the ring still
drifts after four times the lead.

The band is chosen on the nominal ring (no offsets). Band 15 is run at ``vmid``, a band is guessed
from it with a period linear in the band code (band 0 taken at 2.6 times the period of band 15, as the
nominal ring runs at ss and 125 C), and the guess is walked until two neighbours bracket 5.0 GHz. Band
0 is not run, because its run is twice as long as any other. The one nearer 5.0 GHz at ``vmid`` is kept
only if 5.0 GHz lies inside the control window (0.35 to 0.65 of ``vdd``) on its own runs, and the bench
fails otherwise.

Every ring that the bench runs, the nominal ring and each seed, has the parallel copies of a device
merged into one device with m after the offsets are drawn (kobring.ngspice.merge_parallel). The merged
device carries the mean of its copies' offsets, weighted by their m. To first order in the offsets, N
parallel devices with offsets d(i) carry the current of N devices at the mean of d(i), so every copy
still counts with its own 15 mV draw. Devices on other nodes, of another model or of another size are
never merged, and a device without a parallel copy keeps its own draw. On the second cut this takes the
deck from 1,314 devices to 449 and a measuring run from 53 s to 17 s of CPU. With ``--unmerged`` every
copy runs as its own instance, which is how the merge was checked.

Mismatch moves the ring's frequency by several percent, so a seed is placed as the band search would
place it. Its first run after the start run is on the band and at the ``vctrl`` that its estimate
predicts, or on the nominal band at the nominal ``vctrl`` when the estimate reaches no band. A seed
that misses 5.0 GHz by more than 0.5% there moves to the band that the nominal ring, scaled to the seed's frequency, puts nearest
``vmid``, and ``vctrl`` is then found by a secant search clipped to the window. A search that ends at a
window edge moves the seed one band on in the same direction, and the bench fails when no band is
left. A seed gets at most 8 runs besides its start run and 2 band moves, and one that drifted once starts its later runs at
the lead that settled it. A seed that is not placed is printed with its run count and the reason. The
spacings are scaled by the measured frequency over 5.0 GHz.

================================ ====================================================================
figure                           meaning
================================ ====================================================================
``error_ps``                     worst departure from 25 ps over every seed and adjacent spacing
``sigma_ps``                     standard deviation of the spacing errors about their per-spacing mean
``systematic_ps``                largest per-spacing mean error over the seeds
``samples``                      seeds run
``seeds_placed``                 seeds placed at 5.0 GHz
``seeds_latched``                seeds not at full swing in their start run or a later run
``band``                         band of the nominal ring
``band_min``, ``band_max``       range of the bands that the seeds used
``vctrl_min_v``, ``vctrl_max_v`` range of the tuned control voltage
``runs``                         runs that went into the seeds, start runs included
``cpu_minutes``                  CPU time of the whole run, ngspice included
================================ ====================================================================

The spacing figures, the bands and the ``vctrl`` range are printed only when every seed is placed. A
seed that is not placed is printed with its run count and the reason, and the bench still exits 0 with
``seeds_latched`` and ``seeds_placed``, because sign-off reads no figure at all from a command that exits
non-zero. The
phase_spacing row then has no value and fails, and ring_start_mismatch has its count. When no band of
the nominal ring reaches 5.0 GHz inside the window, the seeds still start on the band and at the window
edge that come nearest, as the IP's search would leave them, and none is placed. The bench exits non-zero
when the band search fails otherwise or a start run gives no verdict (a failed simulation or an
unreadable record).

With ``--start-only`` the bench runs the band search and each seed's start run, and prints
``seeds_latched``, ``samples``, ``runs`` and ``cpu_minutes``. ``make ring-start-mismatch`` runs it at ff,
-40 C (0.735 V, R and C at 0.8) and at tt, 25 C into build/ring-start-mismatch, with one log a corner,
and goes on to the second corner when the first fails.

The option ``--blocks`` limits the mismatch to some blocks while every seed keeps its own draws,
which splits the error between the ring and the buffers. The 200-seed run is the same script with
``--samples 200``. With ``--point BAND VCTRL`` each seed is measured once at that band and ``vctrl``,
with no start run and no placing, and its frequency and spacings are printed. That compares two ways of
running one circuit on the same seeds. A run that stops on a collapsed time step is repeated at 3 ps and then 2 ps steps.
In full power-down some nodes are held by leakage alone, and the operating point of seed 10 on the present
ring failed at ss and 125 C with every node shunted by 1 GOhm (gmin and source stepping both gave up), and
with 100 MOhm alone it failed again in the transient's own operating point. A run whose operating point
fails is therefore repeated once with 100 MOhm and a plain operating point taken first as the starting
guess, with which it converged, and the bench says so.
Kit standard cells inside a listed block keep their devices without offsets, because their netlists
use M devices.

Results
~~~~~~~

The runs below are on the ring's second cut (ring notes, Second cut, not landed), at ss, 0.665 V,
125 C, R and C at 1.2 (transistors, schematic), one ngspice thread a run.

The bench as drawn at fdf1eb1 (``signoff sim``, two workers on a shared machine, every copy of a device
its own instance) started every seed at full swing from full power-down and placed all 20, on bands 11
to 15. The nominal ring chose band 12, with 5.0 GHz at 0.3691 V and 121.5%/V. The worst error is
3.324 ps (seed 8, spacing 0 to 1), the standard deviation 1.387 ps and the largest mean error 0.347 ps,
so phase_spacing misses its 2.5 ps. The bench made 67 runs in 59.6 CPU-minutes and 42 minutes of wall
time.

The same 20 seeds with the mismatch limited by ``--blocks`` split the error between the ring and its
loads (hand runs with the bench of fe1a6e5, merged, one worker each):

=====================  ===========  =======  ============  ====  =====
Mismatch on            Worst error  Std dev  Largest mean  Runs  CPU
                       (ps)         (ps)     (ps)                (min)
=====================  ===========  =======  ============  ====  =====
every block            3.324        1.387    0.347         67    59.6
ring only              2.094        0.729    0.267         60    15.8
buffers and taps only  3.119        1.001    0.394         40    11.4
=====================  ===========  =======  ============  ====  =====

The first row is the run of fdf1eb1 above. The buffers and taps alone give a standard deviation of
1.00 ps, more than the 0.75 ps that the buffer's sensitivity run predicts (see Design) and more than the
0.75 ps that the worst of 20 seeds can carry. With mismatch on the buffers and taps alone, every seed
ran within 0.03% of the nominal frequency and was placed in its first measuring run.

We checked the merge with ``--point 12 0.3691`` on seeds 1 to 4, each seed run merged and with
``--unmerged``, on the drawing of fe1a6e5 (stage devices as 8 instances) and on that of 4e01025 (32
instances):

=======  ====  ===============  ===============  ==============  ==============
Drawing  Seed  Merged           Unmerged         Largest         RMS spacing
               (GHz)            (GHz)            difference      difference
                                                 (ps)            (ps)
=======  ====  ===============  ===============  ==============  ==============
fe1a6e5  1     5.5031           5.5095           0.118           0.055
fe1a6e5  2     5.1098           5.1215           0.092           0.051
fe1a6e5  3     5.2006           5.2131           0.062           0.038
fe1a6e5  4     4.5084           4.5267           0.101           0.062
4e01025  1     4.7563           4.7656           0.140           0.084
4e01025  2     5.4967           5.5087           0.047           0.035
4e01025  3     5.1134           5.1263           0.143           0.081
4e01025  4     4.6378           4.6541           0.117           0.068
=======  ====  ===============  ===============  ==============  ==============

The merged ring runs 0.12 to 0.40% slower. We take this to be the second-order term of a device's
current in its offset, which the mean leaves out (reasoned, not run). Placing a seed takes it up in
``vctrl``. The spacings moved by at most 0.14 ps (0.06 ps rms over the 64 spacings) against a standard
deviation of 1.4 ps, and a seed's worst error by at most 0.11 ps. An unmerged run took 53 s of CPU on
fe1a6e5 and 98 s on 4e01025, a merged run 17 s and 15 s.

At 4e01025 each ring stage device and series device is 32 instances of 6 fins (n) and 9 fins (p) in
place of 8 of 24 and 36, each cross-coupled device 14 instances of 3 fins (n) and 16 of 4 fins (p) in
place of 2 of 21 and 32, and each tap input is drawn in single-fin instances as in the buffer. The total
fins and lengths are unchanged, and the merged nominal ring gave the band search's five runs and its
start to the last printed digit (6.7734 GHz on band 15 at ``vmid``, 3.7793 GHz over its start). The
bench (``signoff sim``, one worker) placed all 20 seeds, on bands 11 to 15, with none latched:

==========================  ================  ================
figure                      fdf1eb1           4e01025
==========================  ================  ================
``error_ps``                3.324 (seed 8)    3.348 (seed 20)
``sigma_ps``                1.387             1.134
``systematic_ps``           0.347             0.499
``seeds_placed``            20                20
``seeds_latched``           0                 0
``band_min``, ``band_max``  11, 15            11, 15
``vctrl`` range (V)         0.2768 to 0.3681  0.2806 to 0.3726
``runs``                    67                69
``cpu_minutes``             59.6              19.4
wall time (min)             42, two workers   28, one worker
==========================  ================  ================

The split seeds draw other offsets than before, so the worst seed is another one. The standard
deviation fell by 18%, close to the 1.06 ps that the split predicts (0.73 ps from the ring with 8
instances, so about 0.36 ps with 32, and 1.00 ps from the buffers and taps). A placed seed took 2 to 5
runs, its start included, and a run took about 15 s of CPU. phase_spacing still misses its 2.5 ps.

The buffers and taps alone exceed the 0.75 ps that the row needs, and their sensitive devices are
already single-fin instances, so no split of the present sizes reaches it. With the ring at about
0.36 ps, the buffers and taps would have to come down to about 0.65 ps, which takes about 2.4 times the
instances, and so the fins, of the buffer's input pull-downs, input pull-ups and lane driver pull-ups.
The tap would follow to keep the ring's loads equal, so each ring node would carry about 11 fF of
buffer and tap input in place of 4.6 fF at tt. The ring would then have to be resized for band 15 to
keep its margin, or its nodes made faster with a less starved ``vring``, and either is a change of the
ring's nominal sizes and currents. These figures are reasoned from the runs above, not run.

Neither split is kept. The ring_preset deck runs the cells as drawn, without merging, and with the ring
split it stopped at ff and -40 C on its first time steps ("timestep too small" at 40 to 64 fs, at the
branch of the bias's pd source), where the drawing of fdf1eb1 and the tap's split alone pass it
(``signoff sim`` of ring_preset at that point, 1.000016 and 0.0000933). The tap's split alone (05b7e9d,
ring at 8 instances, ``signoff sim`` at ss, two workers, 11 minutes of wall time) placed all 20 seeds,
on bands 11 to 15, with none latched, at a worst error of 4.439 ps (seed 12), a standard deviation of
1.421 ps and a largest mean error of 0.707 ps, in 67 runs and 18.3 CPU-minutes. Its split changes the
draws of every block after the first tap, so its seeds are not those of fdf1eb1, and its standard
deviation is no lower. Splitting a device into more instances of the same fins lowers only the modelled
offset, not that of the same silicon, so the tap was put back as it was and the bench runs the drawing
of fdf1eb1 with the merge of fe1a6e5.

``make spacing-200`` on the second cut (3f344d6, the circuits of 2bb6230, three workers, 181 CPU-minutes)
placed 198 of 200 seeds with none latched. The worst error is 5.73 ps, and 117 of the 198 placed seeds
keep every spacing within 2.5 ps. Seeds 11 and 77 were not judged, because the operating point of their
start from full power-down failed at node vctrl, the fault that the pull-up on the V-to-I's open source
mends at 2e8c65b (failure notes, Open V-to-I source in power-down).

The sign-off run of e6b083d (ss, 0.665 V, 125 C, R and C at 1.2, transistors, schematic, 8 cores) ran the
bench on the present ring in 24.6 minutes of wall time and 64.7 CPU-minutes. The nominal ring chose band
14, with 5.0 GHz at 0.3221 V and 95.8%/V. Seeds 3, 12 and 16 did not reach full swing after full
power-down (``seeds_latched`` 3, against at most 0 for ring_start_mismatch). Fourteen seeds were placed,
on bands 12 to 15, with spacings that alternate between adjacent phases as before. Their worst
spacing errors lie between 1.82 ps (seed 14) and 11.66 ps (seed 17) in magnitude. Seeds 4 and 20 were not placed because a measured cycle lost the order of
the eight phases, and seed 19 ran at 0.774 of the nominal frequency, where no band reaches 5.0 GHz.
phase_spacing therefore has no value. The bench made 4 runs of the nominal ring and 56 runs of the seeds,
each of about a minute of CPU, against the 35 CPU-minutes it should keep to.

The bench of this revision ran at c341555 on the same ring and corner (``signoff sim``, three workers on
three cores of a shared machine) in 25 minutes of wall time and 55.8 CPU-minutes, 58 runs against 56
plus 4 of the nominal ring before. The nominal ring started at 3.62 GHz, and a placed seed took 2 to 5
runs, its start included. The same three seeds latched.
Seed 20, which had lost the last cycle of its phase outputs at the end of the record, was placed at
3.18 ps. Seed 4, which had stopped on the same fault, runs at 0.823 of the nominal frequency, where no
band reaches 5.0 GHz, and seed 19 at 0.774 as before. The other 15 seeds are placed, with the worst error
11.59 ps (seed 17), and phase_spacing has no value.

One measuring run costs about a CPU-minute. Seed 5's last run of the sign-off run of e6b083d, run again
by hand, took 1,521 time points at the 4 ps largest step and 7,653 Newton iterations in 56.8 s, almost
all of it in the device model. Largest steps of 5, 6 and 8 ps stopped on a collapsed step within the
first 250 ps ("trouble with node vctrl"), also with breakpoints every 2 ps over the first 200 ps, and
gear, reltol 2e-3, abstol 1e-10 or vntol 1e-5 left the iterations within 2%. 20 starts and 20
measuring runs therefore take about 40 CPU-minutes on their own.

The earlier runs below led to the bench as it is.

The start from full power-down was first run on the present ring, as hand runs of the bench's start run
alone at 06b71aa (ss, 0.665 V, 125 C, R and C at 1.2, transistors, schematic). The seeds ran on band 14
at 0.316 V, the nominal point of the sign-off run of 9d853f2, because with the bias on and only the
ring's pd high the present ring rests in the common-mode latch and its band search cannot run. Three
of the 20 seeds latched:

========  ======================================================================================
Seed      Start run
========  ======================================================================================
3         never oscillates, with ``n0`` and ``n4`` both at about 8 mV and ``vring`` at 0.505 V
12        6 cycles at about 3.2 GHz, then the common-mode latch at 4.0 ns, ``n0`` and ``n4`` at 0.43 V
16        5 cycles, then the same latch at 3.9 ns
others    full swing and in order over 8 cycles, at 2.90 to 4.20 GHz with the bias still settling
========  ======================================================================================

The 20 start runs took 18.5 CPU-minutes, about 50 s each, with seed 10's second operating point
included. In an earlier hand run with a record of 1.5 periods a judged cycle, seed 19 (2.90 GHz) made
only 7 whole cycles in it and was counted as latched, so the record is now 2.0 periods a judged cycle.

The whole bench then ran on the present ring at 6f7aaaf (``signoff sim`` at ss on two cores of the shared
machine, 13.1 minutes of wall time, 24.1 CPU-minutes, 38 runs), with its measuring runs started from the
ring's preset with the bias on. The nominal ring chose band 14 with 5.0 GHz at 0.3224 V and 96.2%/V, and
it started from that preset. The seeds did not: 16 of the 17 that started from full power-down rested in the common-mode latch after their first
measuring run, so seeds_latched read 19 and ring_start_mismatch missed. Seed 5 alone was placed (band 13,
0.3384 V), with spacings alternating between 16.2 and 32.9 ps (-8.79 ps). phase_spacing had no value.
The present ring with pd high and the bias on is the common-mode latch pattern of RV-9, so this is what
the bench is meant to catch, but in the measuring runs it hides the spacings. ``make ring-start-mismatch``
at 5c433c2 stopped in the band search at both corners, before any seed: at ff and -40 C the nominal ring's operating point with the bias on and the
ring's pd high did not converge, even at 100 MOhm, and at tt and 25 C the nominal ring latched on band
15 at vmid.

On the first state of the ring's second cut (tri-state twist, sources as 20 and 16 instances, trim
output as 16, the present ring's sizes otherwise; not landed, ring notes), the bench ran at 51efad7 (``signoff sim`` at ss on two cores, 9.5 minutes of wall time,
18.3 CPU-minutes, 2 nominal runs and 20 start runs). Band 15 of the nominal ring reads 4.6183 GHz at
vmid and 4.8923 GHz at the top of the window, so no band reaches 5.0 GHz, and phase_spacing has no value.
Every seed started on band 15 at 0.4323 V, and all 20 were at full swing and in order after full
power-down, so ring_start_mismatch was met with 0.

``make ring-start-mismatch`` at 51efad7 ran on the same ring. At ff, -40 C (0.735 V, R and C at 0.8)
the nominal ring chose band 9 with 5.0 GHz at 0.3823 V and 92.4%/V. Fourteen runs stalled at the 4 ps
step and ten of them again at 3 ps, so they ran at 2 ps. Eight seeds (2, 5, 6, 10, 14, 15, 17 and 20) did not oscillate at all
after full power-down, and for the other twelve the operating point in full power-down failed at both
shunts, so the corner has no seeds_latched and the bench exited non-zero after 72.7 CPU-minutes. The
power-down decks of the ring and the bias start from zero with uic for the same reason, and the spacing
bench's start runs will need that fallback at ff and -40 C. At tt and 25 C the nominal ring chose band 13
with 5.0 GHz at 0.3772 V and 80.9%/V. The operating point in full power-down failed at 1 GOhm for seeds 1
and 3 as well, and the run was stopped after 8 minutes with only seed 2 judged, which did not oscillate.
The tt corner has not been run to its end.

The start runs alone take about 55 s of CPU each. A measuring run is as long (its 20-cycle lead and 10
periods against the start run's 10 and 20), so with the 2 to 3 measuring runs that placed a seed in
earlier runs, the whole bench will take about 55 to 75 CPU-minutes once a band reaches 5.0 GHz, about
30 to 40 minutes on two cores. That is over its budget of 35 CPU-minutes. The costs are set by the
rules of the run (a start from full power-down for every seed, 20 cycles of settling and 8 measured in
every run, 50 steps a cycle on about 1,100 devices), at about 1.2 s of CPU a period of 5.0 GHz and 9 s
an operating point.

The runs below used the earlier bench, with 3 fF on each tap, a 20 ps pd pulse with the bias on and
5 cycles of settling.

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
