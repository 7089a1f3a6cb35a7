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
cross-coupled pair      2 instances of each device    a quarter of the input pull-up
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

=========== ======================= ========================================
block       ports                   load
=========== ======================= ========================================
kobring_obuf in inb out vdd vss     20 fF and one inverter of four INVx2
kobring_tap  in inb out vdd vss     divide-by-two clock input (ckp or ckn)
=========== ======================= ========================================

``out`` is in phase with ``in`` in both blocks.

Block figures
-------------

The block testbench (benches/buffer.py) drives ``in`` and ``inb`` with complementary 5.0 GHz pulses of
0.45 V and 50 ps edges through 2 kOhm each. The buffer drives its lane load, the lane inverter sits
on its own supply, and the tap drives 3 fF. Delay runs from the input crossing to ``out`` at
``vdd``/2. Input capacitance is the charge drawn over each input edge divided by the swing, so it
includes the Miller charge. Power is the block's own supply at 5.0 GHz.

All figures are schematic runs.

======== ====== ========== ======== ======== ========= ======= ======== ========
process  temp   obuf delay tap delay obuf duty tap duty  Cin     obuf P   tap P
         (C)    (ps)       (ps)     (%)      (%)       (fF)    (uW)     (uW)
======== ====== ========== ======== ======== ========= ======= ======== ========
tt       25     34.4       28.1     54.4     44.0      0.52    81.6     23.4
tt       -40    32.3       27.1     54.5     44.3      0.52    79.1     21.4
tt       125    36.5       29.0     54.5     43.6      0.53    87.2     27.7
ss       -40    43.3       31.7     52.9     45.2      0.45    65.5     15.6
ss       125    48.1       33.7     52.5     44.3      0.46    69.4     19.2
ff       -40    23.3       24.1     56.4     42.9      0.62    99.2     32.1
ff       125    26.8       25.7     56.5     42.5      0.62    111.3    41.8
======== ====== ========== ======== ======== ========= ======= ======== ========

The capacitance on ``in`` and ``inb`` agrees within 0.001 fF at every corner, and the tap's input
matches the buffer's. Each ring node therefore carries about 2.1 fF at tt from two buffers and two
taps. At tt and 5.0 GHz eight buffers take 0.65 mW and eight taps 0.19 mW, against budgets of 1.2 mW
and 0.4 mW.

The output duty is not 50% because each input inverter trips near ``vdd``/2, above the middle of the
ring's swing. Only rising edges carry the phase, so the buffer's duty does not enter the spacing.
The tap's 43 to 45% reaches the divide-by-two as ``ckp`` and ``ckn`` low together for about 5% of the
period. A ``pmos_rvt`` input moved the duty to 46 to 50% but added 6 ps of buffer delay at every
corner, so it was not kept.

We run the testbench at 2 ps steps (100 a cycle). At 4 ps steps ngspice stopped on a collapsed time
step at -40 C (tt and ss) with the trouble reported at the input node.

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

======================= ===================================================================
figure                  meaning
======================= ===================================================================
``error_ps``            worst departure from 25 ps over every seed and adjacent spacing
``sigma_ps``            standard deviation of the spacing errors about their per-spacing mean
``systematic_ps``       largest per-spacing mean error over the seeds
``samples``, ``band``   seeds run and the band used
``vctrl_min_v``, ``_max`` range of the tuned control voltage
``cpu_minutes``         CPU time of the whole run, ngspice included
======================= ===================================================================

The option ``--blocks`` limits the mismatch to some blocks while every seed keeps its own draws,
which splits the error between the ring and the buffers. The 200-seed run is the same script with
``--samples 200``. A run that stops on a collapsed time step is repeated at 3 ps and then 2 ps steps.
Kit standard cells inside a listed block keep their devices without offsets, because their netlists
use M devices.
