Crossing corners
================

The sign-off corners tie slow devices to a low supply, high R and C and the hot end, and fast devices to
a high supply, low R and C and the cold end. The block rows add the other temperature end at every
corner, but the specification's ranges allow further combinations that no sign-off run reaches. Before
the corners count as closed, we ran the shortest bench of each block once at four such crossings,
outside CI:

========  ==================================  ================================================
Crossing  Conditions                          signoff sim options
========  ==================================  ================================================
A         slow and cold                       ``--corner ss --at temp=-40``
B         fast and hot at low supply          ``--corner ff --at temp=125 --at vdd=0.665``
C         passives against slow devices       ``--corner ss --at rscale=0.8 --at cscale=0.8``
D         passives against fast devices       ``--corner ff --at rscale=1.2 --at cscale=1.2``
========  ==================================  ================================================

Every other setting is the corner's own (ss is 0.665 V with R and C at 1.2, ff is 0.735 V with R and C at
0.8, and cwire is 0.15 fF in both). Each bench and crossing was one command,
``signoff sim signoff/kobring.toml BENCH OPTIONS -j 1``, where OPTIONS are the crossing's; ``make
crossings`` runs the block benches and decks at each crossing into build/crossings. Every figure is from transistors (schematic netlists with estimated wire loads), none
from the model.

Temperature of each figure
--------------------------

The ring and divider rows carry ``at = { temp = [-40, 125] }``. ``--at`` replaces a key of the row's
``at``, so crossings A and B ran these benches at the named end only, and C and D ran them at both ends.

The pump bench sets the temperature of its own decks and always runs both ends, so ``--at temp`` does
not move it. Its rows take the worse end, and the bench now also prints each row's figure at each end
(``mismatch_cold_pct``, ``mismatch_hot_pct`` and so on). The pump table quotes the crossing's end, which
is -40 C for A (its 125 C half is the ss sign-off corner) and 125 C for B.

Note that crossing A is already part of the sign-off for the ring and the divider. The ss corner holds
R and C at 1.2, and the rows run it at -40 C as well, so the A runs repeat the sign-off points and agree
with them to the printed digit.

Results
-------

Every cell gives the figure and whether it meets the row's limit. These runs are of 975c064, whose DIV2
tails follow a local V/R leg, whose pump mirror has its headroom and whose PFD output stages and reset
loop are widened (``make crossings``; A and B at 975c064, C and D with the bench list of the next commit on
the same circuits). signoff refuses to set R for a deck whose own text never uses it, so C and D ran the
ring, divider and pump benches and the bias_settle deck only. Every point also ran the project rows' own
points at that corner (the crossing rows and 0.3 fF), which are not in these tables. The ring bench and the
bias_settle deck were run again at A to D on d31a8e5, whose circuits are the same and whose DAC table and
bias_settle deck take the tolerance and method of the sign-off. Every ring figure came out as before, and
bias_settle read 12.3, 11.0, 10.4, 26.1, 5.3 and 11.2 ns.

=================  ================  ==========  ==========  ==========  ==========  ============  ==========
Row                Limit             A, -40 C    B, 125 C    C, -40 C    C, 125 C    D, -40 C      D, 125 C
=================  ================  ==========  ==========  ==========  ==========  ============  ==========
ring_low_end       at most 3.9 GHz   1.579 met   3.330 met   2.122 met   2.359 met   2.669 met     2.848 met
ring_high_end      at least 5.0 GHz  8.257 met   8.913 met   8.845 met   7.780 met   10.191 met    9.155 met
ring_band_overlap  at least 33.4 %   62.30 met   67.85 met   78.25 met   68.87 met   56.17 met     44.30 met
trim_step          at most 0.05 %    0.0357 met  0.0231 met  0.0319 met  0.0233 met  0.0323 met    0.0252 met
divider_swing      at least 150 mV   522.8 met   433.0 met   447.6 met   337.0 met   711.4 met     565.4 met
divider edges      3.5 to 5.5 GHz    scan ends   scan ends   scan ends   scan ends   scan ends     scan ends
no_false_count     at most 0.98      0.8939 met  0.8946 met  0.8939 met  0.8933 met  0.8953 met    0.8963 met
pump_icp_r         -7 to +7 %        +2.11 met   +2.27 met   -2.65 met   -2.65 met   +4.76 met     +4.76 met
pump_mismatch      at most 3 %       0.52 met    0.49 met    0.56 met    0.56 met    0.55 met      0.55 met
static_offset      -2.5 to +2.5 ps   +1.18 met   -1.34 met   +1.02 met   +1.02 met   -1.58 met     -1.58 met
bias_settle        at most 500 ns    12.3 met    11.0 met    10.4 met    26.1 met    5.3 met       11.2 met
=================  ================  ==========  ==========  ==========  ==========  ============  ==========

The pump bench runs both temperature ends in one run, and its figure is the worse end, so C and D give
the same pump figure under both temperatures. "Scan ends"
means that DIV2 divided from 3.15 to 6.05 GHz, the whole scan, 10% past each edge's limit. Crossings A and
B also ran the decks: ring_start 0.019 ns at both, the PFD reset pulse 30.4 and 29.1 ps, preset_settle
403.0 and 174.8 ns, and div2_fast divided at both. At 0.3 fF the same runs gave 522.1 and 432.8 mV of
DIV2 swing, a reset pulse of 33.1 and 31.5 ps and a static offset of -1.38 and +1.36 ps, and at C and D
with 0.3 fF 336.4 and 564.7 mV and +1.15 and +2.23 ps.

In the run of 975c064 the bias_settle deck stopped at D and -40 C with "timestep too small" at node
xbias.pdb 30 ps after pd fell. The deck carries every load of the bias (loop block notes), and trap collapsed
its step at the bias block's pd inverter. With gear, which the deck now takes, that point settles in 5.3 ns
(run of d31a8e5 in the table).

Every row that missed in the earlier runs below now passes at its crossing, and each is held in CI by a
project row at that crossing: ring_band_overlap_fast_high_rc and trim_step_fast_high_rc (D, -40 C), the four
divider_*_slow_low_r rows (ss, 125 C, R at 0.8 with C at 0.8 and 1.2), pump_icp_r_slow_low_rc and
pump_mismatch_slow_low_rc (C), static_offset_fast_high_rc (D), and static_offset_wires, pfd_reset_low_wires
and pfd_reset_high_wires at 0.3 fF on every corner.

Earlier runs
------------

The tables and sections below are the first crossing runs and what they found, before the fixes, which
are in the failure notes. Each cell gives the figure and whether it meets the row's limit. The ring runs were made at commit a6b0aa3, and the divider and pump runs at
3819d2a, which differs from it only in the pump bench's per-end prints.

Ring
~~~~

Frequencies are in GHz, overlap and trim step in %, and start-up in ns. Every column is of the trim
DAC without a resistor in its compensation, which is the DAC of this revision (the fix tried below was
taken out again).

=================  ================  ==========  ==========  ==========  ==========  ============  ==========
Row                Limit             A, -40 C    B, 125 C    C, -40 C    C, 125 C    D, -40 C      D, 125 C
=================  ================  ==========  ==========  ==========  ==========  ============  ==========
ring_low_end       at most 3.9 GHz   1.840 met   3.289 met   2.427 met   2.577 met   2.506 met     2.893 met
ring_high_end      at least 5.0 GHz  6.867 met   6.786 met   7.363 met   6.309 met   7.791 met     6.965 met
ring_band_overlap  at least 33.4 %   60.00 met   71.96 met   78.25 met   66.23 met   -3.63 missed  48.68 met
trim_step          at most 0.05 %    0.0306 met  0.0220 met  0.0292 met  0.0233 met  none (error)  0.0234 met
ring_start         at most 500 ns    0.153 met   0.142 met   0.146 met   0.154 met   0.091 met     0.132 met
=================  ================  ==========  ==========  ==========  ==========  ============  ==========

Divider
~~~~~~~

Frequencies are in GHz and swing in mV. The edge search of these runs scanned from 2.0 to 10.0 GHz, so
those two figures mean that the divider divided over the whole scan. The bench now scans from 3.15 to 6.05
GHz, 10% past the rows' limits. At C and 125 C the bench stopped with an error, after
it had reported 0 mV of swing at 3.5, 4.5 and 5.5 GHz.

======================  ================  ==========  ==========  ==========  ============  ==========  ==========
Row                     Limit             A, -40 C    B, 125 C    C, -40 C    C, 125 C      D, -40 C    D, 125 C
======================  ================  ==========  ==========  ==========  ============  ==========  ==========
divider_low_edge        at most 3.5 GHz   2.0 met     2.0 met     2.0 met     none (error)  2.0 met     2.0 met
divider_high_edge       at least 5.5 GHz  10.0 met    10.0 met    10.0 met    none (error)  10.0 met    10.0 met
divider_swing           at least 150 mV   537.7 met   350.7 met   342.5 met   none (error)  782.0 met   595.3 met
divider_no_false_count  at most 0.98      0.8972 met  0.8973 met  0.8972 met  none (error)  0.8973 met  0.8973 met
======================  ================  ==========  ==========  ==========  ============  ==========  ==========

Pump
~~~~

Icp R error and mismatch are in %, and the rest in ps and ns.

====================  ===============  =========  =========  =========  =============  ============  ============
Row                   Limit            A, -40 C   B, 125 C   C, -40 C   C, 125 C       D, -40 C      D, 125 C
====================  ===============  =========  =========  =========  =============  ============  ============
pump_icp_r            -7 to +7 %       -0.72 met  -1.99 met  -6.89 met  -15.02 missed  +4.17 met     +5.61 met
pump_mismatch         at most 3 %      0.77 met   1.77 met   2.15 met   3.84 missed    0.13 met      0.55 met
pfd_reset_low, _high  25 to 40 ps      34.3 met   30.2 met   30.1 met   35.2 met       30.9 met      34.0 met
static_offset         -2.5 to +2.5 ps  +1.36 met  -1.04 met  +1.12 met  -1.29 met      +3.61 missed  -2.94 missed
bias_settle           at most 500 ns   14.4 met   12.4 met   13.8 met   32.3 met       5.9 met       12.4 met
preset_settle         at most 500 ns   401.6 met  174.4 met  240.4 met  241.3 met      263.0 met     286.3 met
====================  ===============  =========  =========  =========  =============  ============  ============

The static offset is the value farthest from zero over vctrl at 0.35, 0.5 and 0.65 of vdd. The pump
bench printed these per point, in ps:

==========  =====  =========  =========  =========
Crossing    Temp   0.35 vdd   0.50 vdd   0.65 vdd
==========  =====  =========  =========  =========
A           -40 C  +1.36      +1.22      +0.18
B           125 C  -0.34      -0.73      -1.04
C           -40 C  +0.76      +1.12      +0.96
C           125 C  -1.29      -0.53      -0.48
D           -40 C  +3.61      +0.43      -1.39
D           125 C  +1.12      -1.21      -2.94
==========  =====  =========  =========  =========

Runs
~~~~

The CPU and wall times are those of the whole ``signoff sim`` command (``/usr/bin/time``, children
included). An exit of 1 means that a row was missed or a point gave no figure.

==========  =======  =============  =======  ========  ====
Run folder  Commit   Points         CPU (s)  Wall (s)  Exit
==========  =======  =============  =======  ========  ====
ring-A      a6b0aa3  -40 C          700      770       0
ring-B      a6b0aa3  125 C          635      648       0
ring-C      a6b0aa3  -40 and 125 C  1337     1419      0
ring-D      a6b0aa3  -40 and 125 C  1502     1587      1
divider-A   3819d2a  -40 C          512      513       0
divider-B   3819d2a  125 C          465      473       0
divider-C   3819d2a  -40 and 125 C  612      614       1
divider-D   3819d2a  -40 and 125 C  992      998       0
pump-A      3819d2a  both ends      303      303       0
pump-B      3819d2a  both ends      268      276       0
pump-C      3819d2a  both ends      290      290       1
pump-D      3819d2a  both ends      269      276       1
==========  =======  =============  =======  ========  ====

Ring at D and -40 C
-------------------

The ring bench stopped with an error at ff, -40 C with R and C at 1.2. It gave no trim step, because
the frequency drifted by +7.3 % across the gain segments against +1.3 % for the 40 uA step itself, and
the least band overlap came out negative (-3.63 %). The band table was not monotonic (band 7 at vlo read
3.45 GHz, below band 5 at 3.90 GHz).

The ring's supply current did not hold still at a fixed vctrl. It swung between 1.45 and 1.85 mA at vhi
and between 0.90 and 1.33 mA at vlo, with a period of about 6 ns, so every band segment caught the ring
at another point of that swing. A 12 ns copy of the bench's deck that also wrote the trim DAC's nodes
showed the DAC's sum node swinging from 0.14 to 0.33 V around vset (0.237 V), while nbias, pbias, vctrl
and the V-to-I gate held still. The sum-node regulator of the trim DAC oscillated.

We reproduced this in a deck of the DAC alone, with its bias, the code at 512 and iout held at 0.42 to
0.45 V. One thermometer branch is switched on at 2 ns and off again at 14 ns. At D and -40 C the ringing grew
to 324 uA peak to peak 8 to 12 ns after the step and to 530 uA after the second step, and at the ff
sign-off corner at -40 C it overshot by twice the step and decayed within about 8 ns. Doubling the Miller capacitor to 600 fF did not damp it,
which points at the zero that the Miller capacitor forms with the second stage rather than at the
dominant pole. A 10 kOhm resistor (x ``rscale``) in series with the 300 fF capacitor cured it at every
point:

==========  ==========  ============  ============  ============  ============
Point       Step (uA)   1-4 ns,       1-4 ns,       8-12 ns,      8-12 ns,
                        300 fF        with 10 kOhm  300 fF        with 10 kOhm
==========  ==========  ============  ============  ============  ============
tt, -40 C   18.1        36.2          6.6           0.7           1.3
tt, 125 C   15.4        11.8          6.2           3.8           3.1
ss, -40 C   11.5        15.2          3.9           0.5           1.7
ss, 125 C   7.7         4.1           2.8           3.7           2.3
ff, -40 C   25.5        54.6          9.7           2.8           0.4
ff, 125 C   26.1        28.9          12.5          0.3           2.4
B, 125 C    20.3        17.9          9.7           1.9           2.8
C, -40 C    12.5        10.7          5.9           1.8           2.0
C, 125 C    9.4         4.5           3.8           3.7           3.0
D, -40 C    24.5        161.9         4.5           324.2         1.0
D, 125 C    23.7        39.8          7.1           2.0           2.5
==========  ==========  ============  ============  ============  ============

The step is the DC change of the DAC current for one branch, and the other columns are the
peak-to-peak DAC current in uA over the named time after the step. Ringing of more than the step
is overshoot. The hot points keep 2 to 4 uA of slow drift in both forms. Each deck took about 6 s of
CPU. These decks of the DAC alone were run by hand and are not kept in the repository.

The fix changes no DC level, so the DAC curve is unchanged. After it we ran the ring bench again at D
and -40 C and at the three sign-off corners at both ends, at commit ba32421
(``signoff sim signoff/kobring.toml ring --corner ff --at rscale=1.2 --at cscale=1.2 --at temp=-40`` and
``signoff sim signoff/kobring.toml ring --corner C`` for C = tt, ss and ff, each with ``-j 1``). Each cell
gives the new figure and, in parentheses, the figure before the fix. At D that is the first run, and at
the sign-off corners it is the table of Ring oscillator, band bank and fine trim (section Ring bench at
six points), which has the same circuit apart from the DAC.

=========  ==================  ==================  =================  ==================  =================  =======
Point      ring_low_end        ring_high_end       ring_band_overlap  trim_step           ring_start         CPU (s)
=========  ==================  ==================  =================  ==================  =================  =======
D, -40 C   2.9013 met (2.506)  8.1408 met (7.791)  61.67 met (-3.63)  0.0300 met (none)   0.104 met (0.091)  727
tt, -40 C  2.6519 met (2.673)  7.8798 met (7.754)  70.80 met (68.1)   0.0293 met (0.029)  0.122 met          674
tt, 125 C  2.6892 met (2.696)  6.7359 met (6.732)  60.43 met (60.1)   0.0227 met (0.023)  0.146 met          725
ss, -40 C  1.8238 met (1.840)  6.9065 met (6.867)  61.01 met (60.0)   0.0311 met (0.031)  0.159 met          632
ss, 125 C  1.9136 met (1.917)  5.9743 met (5.975)  48.29 met (48.4)   0.0239 met (0.024)  0.187 met          688
ff, -40 C  3.6756 met (3.685)  8.6686 met (8.498)  79.69 met (79.6)   0.0269 met (0.028)  0.099 met          1163
ff, 125 C  3.6347 met (3.643)  7.3478 met (7.334)  72.47 met (72.0)   0.0216 met (0.022)  0.116 met          762
=========  ==================  ==================  =================  ==================  =================  =======

Every row is met at every point. CPU is the bench's own figure (``cpu_s``), and the four commands took
730, 1405, 1325 and 1931 s of CPU in all (D, tt, ss and ff). At ff and -40 C the 2 ps run stopped at
2.9 ns with "timestep too small" at node vring, and the bench's own retry at 1.5 ps then ran through.
We do not know whether the earlier sign-off runs needed the retry at that point.

Away from D the figures moved by up to 2.0 % (band 15 at vhi, ff and -40 C, 8.498 to 8.669 GHz). In the
ss and -40 C run the change is largest in the first segments, band 15 down to 12 at vhi (up to 1.3 %),
and is nil at vmid at the end of the run. The old DAC was still ringing after start-up and after the step
to vhi, so the earlier sign-off figures of those segments carried part of that ringing.

The fix was taken out again. With it, the loop bench's ten-cycle transistor check at tt (CI run of
5ffe7e2) went from -20.49 ps to +2.11 ps, still rising by about 1 ps a cycle at its end, and failed its
correction check, so ``lock_typical`` read 0. Without it the same check ends at -2.25 ps. The preset
measures the ring's frequency 2 to 6 ns after the operating point, and a regulator that settles more
slowly from there likely leaves the ring at another frequency during the 40 ns check, as the supply filters
did before (Random jitter over its budget, in the failure notes). The cure needs a compensation that damps
the ringing without a slow tail, checked with the loop bench, and has not been made.

Divider at C and 125 C
----------------------

At ss, 125 C with R and C at 0.8, kobring_div2 did not divide at all. The first deck (3.9 GHz from the
operating point) gave no fb_clk edge, and the swing runs at 3.5, 4.5 and 5.5 GHz read 0 mV, so the bench
stopped with an error. At -40 C the same crossing divided over the whole scan with 342.5 mV of swing.

We ran the bench's first deck by hand at ss and 125 C with R and C set apart (differential swing over the
last 3.2 ns, 3.9 GHz in):

======  ======  ====================
R       C       DIV2 output
======  ======  ====================
0.8     1.2     no toggling (0.4 mV)
0.9     0.8     no toggling (1.1 mV)
1.0     0.8     divides, 248.6 mV
1.2     0.8     divides, 379.5 mV
======  ======  ====================

The failure follows R alone. The latch loads are resistors that carry the spread, but the tails are
mirrored from nbias, whose beta multiplier uses a triode device and no resistor, so the latch gain and
swing scale with R. At ss and 125 C the latch gain runs out between R at 1.0 and 0.9 of nominal, and
the outputs stop toggling. At R 1.0 the swing is 248.6 mV, against 379.0 mV at the ss sign-off corner. The ss sign-off corner holds R at 1.2, which is the
favourable end for this block, so the split-load sweep that chose 4:1 never saw the low end.

We did not mend it. A cure is a tail current that follows 1/R, as the pump's V/R reference does, so that
the swing I x R holds over the spread, or larger loads checked for headroom at ff and -40 C (782 mV of
swing at D and -40 C already). Either changes the block at every corner and needs the divider bench at
all of them.

Pump at C and 125 C
-------------------

At ss and 125 C with R and C at 0.8 the pump delivers too little current. Icp R over vdd is 15.0 % under
its value at tt and 25 C, and the up and down currents differ by 3.84 % across the window. At -40 C the
same crossing passes, with -6.89 % and 2.15 %.

An operating point of the bench's sweep circuit at vmid (``op`` in place of the sweep, ss, 0.665 V) shows
where the current is lost:

==========  ======  ==========  =============  ==========  ==========  ================
R and C     Temp    vk - vrx    Iref           5 x Iref    Up source   Down sink
==========  ======  ==========  =============  ==========  ==========  ================
0.8         -40 C   -0.07 mV    12.49 uA       62.4 uA     54.7 uA     55.4 uA
0.8         125 C   +0.42 mV    12.40 uA       62.0 uA     49.6 uA     50.9 uA
1.2         -40 C   -0.25 mV    8.37 uA        41.8 uA     39.2 uA     39.2 uA
1.2         125 C   -0.81 mV    8.37 uA        41.8 uA     38.2 uA     38.2 uA
==========  ======  ==========  =============  ==========  ==========  ================

The V/R reference holds its resistor voltage within 1 mV, so Iref follows 1/R as intended. The loss is in
the pump's mirror, which at icp = 20 should give 5 x Iref and gives 80 % of it at 125 C with R at 0.8,
against 91 % at the ss sign-off corner. With R at 0.8 the mirror runs at 1.5 times the current of the ss
corner on the same 0.665 V, so the diode's gate voltage and the saturation voltage of the unit sources
and sinks rise, and at vmid they are close to the edge of saturation. We have not looked at each
device's region, and the pump is not mended. A cure is a lower current density in the mirror (more fins
a unit) or more headroom for the up and down devices, and either must be rechecked at every corner.

Pump at D
---------

At ff with R and C at 1.2 the static offset misses at both ends, +3.61 ps at -40 C with vctrl at 0.35 of
vdd and -2.94 ps at 125 C with vctrl at 0.65 of vdd. The spread over vctrl widens at both ends. The pump
current follows 1/R by design, so it is 45.4 uA here against 66.5 uA at the ff sign-off corner (R at 0.8,
-40 C), while the charge that the PFD and the steering switches inject at each edge is set by the fast
devices. The same charge then reads as 1.46 times as many picoseconds. Scaled by that ratio, the ff
sign-off points give +2.5 ps and -1.3 ps at -40 C against +3.61 and -1.39 ps here, so something more,
perhaps the longer reset pulse (30.9 against 26.0 ps, because the reset RC scales with R), adds about
1 ps at 0.35 of vdd. We have not run this down, and the pump is not mended.

Open items
----------

* Crossing A adds no point that the sign-off does not already run for the ring and the divider. For the
  pump, the bench's own pair of temperatures means that crossings A and B also run ss at 125 C and ff at
  0.665 V and -40 C, and both passed.
