Control logic
=============

The control logic is ``kobring_ctrl`` in ``rtl/``. Every flop runs on ``ref_clk`` (250 MHz, 4 ns a cycle)
except a Gray counter on ``fb_clk``. ``rst_n`` clears every flop at once and is released through a
two-flop synchroniser, so the logic leaves reset on the second ``ref_clk`` edge after ``rst_n`` rises
and register writes in those two cycles are lost. Every flop has a reset value.

The blocks are:

* ``kobring_regs``, the register block with the read port and the sticky ``lol`` bit.
* ``kobring_seq``, the start-up sequencer with the band search.
* ``kobring_fbcount``, a 6-bit Gray counter on ``fb_clk`` whose value crosses into ``ref_clk`` through a
  two-flop synchroniser and gives the number of ``fb_clk`` rising edges in each reference cycle. Its own
  reset synchroniser holds it until two ``fb_clk`` edges after ``rst_n`` rises, so it waits for the ring.
* ``kobring_sync``, the two-flop synchronisers on ``win_hi`` and ``win_lo``.
* ``kobring_lockdet``, the lock and loss-of-lock detector.
* ``kobring_tracker``, the drift tracker, which also holds the trim code.

Start-up
--------

The sequencer holds the reset step while ``CTRL.start`` is 0. A reset release with ``start`` at 1 (its
reset value) or a write of ``start`` from 0 to 1 runs the start-up. Writing ``start`` to 0 at any time
returns to the reset step. ``cal_fail``, ``timeout`` and ``trim_limit`` clear at each start-up.

A change of ``divsel`` while ``start`` is 1 also runs the reset step, for one cycle, and then the whole
start-up in the new mode: bias, the search from band 0 and acquire. The sequencer compares the decoded
``divsel`` with its value one cycle before, so writing the mode that is already set (or mode 3, which acts
as mode 2, while in mode 2) restarts nothing. A mode is changed by one write of ``CTRL`` with ``start`` left
at 1. Before this, a mode written while locked left the sequencer in acquire with vctrl outside the window
and no timeout (design review RV-14).

.. list-table:: Start-up steps
   :header-rows: 1

   * - state
     - step
     - pd
     - preset
     - cp_en
     - length
   * - 0
     - reset
     - 1
     - 1
     - 0
     - while ``start`` is 0, one cycle otherwise (band 0, trim 512)
   * - 1
     - bias
     - 0
     - 1
     - 0
     - 128 cycles (0.512 us)
   * - 2
     - search
     - 0
     - 1
     - 0
     - 36 cycles a band, 840 cycles (3.36 us) at most when band 15 is found at trim 512
   * - 3
     - acquire
     - 0
     - 0
     - 1
     - until lock, at least 257 cycles (1.03 us)
   * - 4
     - track (``locked``)
     - 0
     - 0
     - 1
     - until loss of lock

Band search
-----------

The search climbs from band 0. Each band is given 4 cycles to settle and then its ``fb_clk`` edges are
counted over W = 32 cycles. A band ends the climb only when its count is at least 32 and exceeds the count
of the band just below it. A free-running divider gives a flat count, so it never ends the climb, and band 0
never ends it on its own count.

The band that ends the climb and the band below it are then counted again over 128 cycles. A W = 32 count
is read to within one count, because each end of the window is sampled through the synchroniser, so a flat
count that reads one higher on the next band passes the climb's test. The recount settles it: unless the
upper band counts at least 2 more than the band below at W = 128, the rise is taken as a free-running
divider and the climb goes on from the band above the upper one. After a real rise we keep the one nearer
128 (the upper one on a tie). The band below may be kept only if its W = 32 count stayed under 32 and had
risen over its own lower neighbour's, because a band below that already reached the target without ending
the climb was flat. Band 0 has no band below it, so when the climb ends on band 1 band 0 may be kept on the
W = 128 rise alone: band 1 must count at least 2 more than band 0. Before this, band 0 could never be kept,
and the loop's lowest band was band 1. The logic bench's ``lowest_band`` case scales every band so that
band 0 runs at 0.99 of the 4.0 GHz target and checks that band 0 is kept and locks. Each recount has its
own 4 settling cycles.

If band 15 does not end the climb, trim is raised by 32 codes (512, 544, ... 992, then 1023) and band 15 is
counted again against the count that band 14 gave at trim 512. ``cal_fail`` sets only when band 15 still
fails at trim 1023. The loop is then closed on band 15 at trim 1023, 1152 cycles (4.61 us) after the search
began. With a trim override the code cannot be raised, so a failing band 15 sets ``cal_fail`` at once and
the loop is closed on band 15 at the override code.

Before the W = 128 rise test was added, hand runs in Icarus with a behavioural ``fb_clk`` at 1.1 times the
reference on every band ended the climb at band 4. Those runs are not kept. The logic bench's case with a
divider that free-runs at 2.2 GHz is the test of this rule.

Lock and loss of lock
---------------------

The detector runs in acquire and track and is cleared in every other state. It keeps the running difference
of reference cycles and ``fb_clk`` edges, relative to the value at which its current count began. Lock is
declared when that difference has stayed within +-1 for 256 cycles. Any cycle outside +-1 restarts the count
from the new value.

The difference is cleared again at lock. While locked, a difference that stays outside +-1 of its value at
lock for two cycles in a row is a loss of lock. This is one or two cycle slips, given the synchroniser's +-1
ambiguity, and the second cycle costs 4 ns. A single cycle outside is not a loss, because a count misread at
one sample is made good at the next while a slip stays. A slip inside the lock count moves the difference by
one without restarting the count, so before the clear at lock such a loop lost lock when its phase next
crossed the sampling edge. The test in Icarus (``tests/test_lockdet.py``) drives the detector with the counts
of each of these cases.

``locked`` falls when lock is lost and ``STATUS.lol`` sets on the same edge. lol stays set until 1 is
written to bit 4 of STATUS or the sequencer passes the reset step. With ``auto_restart`` the sequencer
returns to the search (band 0, trim 512, preset on) and may lock again. Otherwise it stays in acquire and
does not return to track while lol is set, because a ring held slightly off (0.3 %) slips only every 333
cycles, more rarely than the 256-cycle lock count, and would otherwise be called locked between its slips.
The band never changes in acquire or track.

``timeout`` sets when no lock is seen within 1000 cycles (4 us) of an entry to acquire: after the search,
and again after each loss of lock, whose return to acquire restarts the count. A loop that loses lock and
cannot lock again therefore sets ``timeout`` 4 us later, as the sequencer test in Icarus checks
(``tests/test_ctrl_cosim.py``).

Drift tracker
-------------

The tracker steps only while ``locked`` is 1, ``track_en`` is 1 and trim is not overridden. A high ``vctrl``
means the ring is slow, and a higher trim code raises its frequency. When the synchronised ``win_hi`` has
been held for a dwell (``TRACK.dwell``), the trim code rises by one. When ``win_lo`` has been held for a
dwell, it falls by one. The dwell count restarts after each step, when the comparator releases and when the
direction changes. A step asked at code 1023 (up) or 0 (down) is not taken and sets ``trim_limit``, which
stays set until the next start-up.

After each step the tracker waits 28 cycles (112 ns) with the window ignored, and only then counts a new
dwell. A step moves vctrl only through the loop, and vctrl follows it with the filter's R C1 tail, so a
tracker that stepped every dwell ran ahead of vctrl and took many steps more than the drift needed. At the
reset dwell of 16 cycles the tracker moves at most one code every 44 cycles (176 ns). With the fitted trim
steps of 0.029 to 0.040 % this is 1640 to 2260 ppm/us, 1.7 to 3.0 times the fastest drift of any band in
the corner's own fit (750 to 960 ppm/us on a 100 us leg from -40 to 125 C, ``worst_drift`` in
``kobring/model.py``, committed fits of 99e13e3). That is more than the 1.5 to 2 times aimed at, except at
ff from -40 C. No one wait gives 1.5 to 2 times at every corner, because the trim step spreads by 1.38
times over the corners and their steps up and down, and the drift by 1.29 times. A wait of 40 cycles lost
lock in the ff ramp from 125 C, and a wait of 44 let vctrl leave the window in every ff ramp (failure notes,
Tracker bursts).

Tracker cases of the logic bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench checks the tracker in two cases at tt in the 5.0 GHz mode, with the logic co-simulated in
the loop model. Neither case depends on the ring's drift with temperature, which the second cut of the
ring nearly removed (Ring notes, section Second cut, not landed). The temperature stays at the fit's own,
and the drift is made by detuning the model's oscillator:

* The band is overridden to the band whose lock point at trim 512, solved from the fit's curve of
  frequency against ``vctrl``, lies nearest ``vdd/2``.
* From 8.5 us after reset release the oscillator is detuned over 1 us by the amount that would hold
  ``vctrl`` 30 mV above ``hi_rise`` (``tracker_direction``, ring slowed) or 30 mV below ``lo_fall``
  (``tracker_direction_low``, ring sped up) if trim did not move.
* The run goes on for twice the time the tracker needs to bring ``vctrl`` back to ``hi_fall`` or
  ``lo_rise`` at one code every dwell plus three cycles, and for 4 us more.

A case passes when the simulated lock point is within 5 mV of the fitted one, ``vctrl`` passes the window
edge by at least 15 mV, trim moves the way that answers the detune, ``vctrl`` ends inside the window,
``locked`` stays high from the detune to the end and ``trim_limit`` is clear at the end. The figure is the
number of codes moved in the answering direction, so a reversed tracker gives a negative figure.

An earlier form of ``tracker_direction`` stepped the detune in 10 ns, sized for ``vctrl`` at ``vdd/2`` and a
linear ring gain. In a run of that bench (fdf1eb1) with the fit of the second cut at tt below, the step was
-20.7%, the loop lost lock 0.10 us after it and the sequencer went back to acquire, so the tracker never
stepped.

The figures below are from hand runs of the logic bench at 810dddd (model with the co-simulated logic),
once with the committed fits of the first cut and once with fits of the second cut at tt and ss made for
these runs by the fit bench (transistors, schematic, 0.15 fF wire loads) and not committed. All 18 cases
passed with each set, in 0.70 and 0.73 CPU-minutes. Each entry gives the detune, the codes moved and
``vctrl`` at the end.

==========  ============  ==================================  ==================================
Fits        Band, lock    ``tracker_direction``               ``tracker_direction_low``
==========  ============  ==================================  ==================================
first cut   11, 0.331 V   -14.55%, 153 codes, 0.449 V         +16.83%, 179 codes, 0.252 V
second cut  9, 0.367 V    -14.39%, 168 codes, 0.449 V         +31.22%, 223 codes, 0.252 V
==========  ============  ==================================  ==================================

The second cut's ss fit was made with the fit bench's check that the ring slows with temperature replaced
by a check of each run's temperature in its log, because at ss the second cut runs 0.79% faster at 125 C
than at 25 C and the check refuses it. Only ``ss_hot_start`` uses the ss fit.

With the tracker's sign reversed (the planted tracker fault, applied to a copy of the tree) both tracker
cases fail with either set of fits (``failures`` 3 of 18 in each run). Trim moved 426 and 510 codes the
wrong way with the first cut's fits and 459 and 511 with the second cut's, and ``vctrl`` ended at 0.695 and
0.127 V, and at 0.702 and 0.144 V. ``calibration_fails`` fails as well, because the reversed tracker lowers
the code from 1023 once the loop has locked on band 15 (903 at the end of the run).

Ports
-----

.. list-table:: kobring_ctrl ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``ref_clk``
     - in
     - 250 MHz reference
   * - ``rst_n``
     - in
     - reset, asserted low at once, released through a synchroniser
   * - ``fb_clk``
     - in
     - divided ring, counted in its own domain
   * - ``win_hi``, ``win_lo``
     - in
     - window comparator, ``vctrl`` above or below the window
   * - ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[15:0]``
     - in
     - register write on the ``ref_clk`` edge where ``reg_we`` is 1
   * - ``pd``
     - out
     - power-down of the analog blocks
   * - ``preset``
     - out
     - holds ``vctrl`` at its preset level
   * - ``cp_en``
     - out
     - charge pump enable
   * - ``icp[4:0]``
     - out
     - pump units, 16, 18 or 20 by mode unless overridden
   * - ``band[3:0]``
     - out
     - ring band, 0 in the reset step
   * - ``trim_therm[30:0]``, ``trim_bin[4:0]``
     - out
     - trim code t, ``trim_therm[k]`` = (k < t[9:5]) and ``trim_bin`` = t[4:0]
   * - ``divsel[1:0]``
     - out
     - counter ratio, 00 for 8 (4.0 GHz), 01 for 9 (4.5 GHz), 10 for 10 (5.0 GHz)
   * - ``locked``
     - out
     - in track and the detector locked
   * - ``reg_rdata[31:0]``
     - out
     - register at ``reg_addr``, 0 at addresses 6 and 7
   * - ``status[31:0]``
     - out
     - the STATUS register

Registers
---------

.. list-table:: Registers
   :header-rows: 1

   * - address
     - name
     - fields
     - reset
   * - 0
     - CTRL
     - mode[1:0] (0 for 4.0, 1 for 4.5, 2 for 5.0 GHz, 3 acts as 2), start[2], auto_restart[3], track_en[4]
     - mode 2, start 1, auto_restart 0, track_en 1
   * - 1
     - PUMP
     - icp_code[4:0], override[5]
     - icp_code 20, override 0
   * - 2
     - BAND
     - band[3:0], override[4] (skips the search)
     - 0
   * - 3
     - TRIM
     - trim[9:0], override[10] (the tracker does not step)
     - trim 512, override 0
   * - 4
     - TRACK
     - dwell[1:0] (8, 16, 32 or 64 cycles)
     - 1 (16 cycles)
   * - 5
     - STATUS
     - state[2:0], locked[3], lol[4], cal_fail[5], trim_limit[6], timeout[7], band[11:8], trim[21:12],
       last count[29:22] (the last W = 32 count, saturating at 255); read only, lol clears when 1 is written to bit 4 or at the reset step
     - live values (state 0, band 0 and trim 512 in reset)

The band and trim overrides act outside the reset step, which always drives band 0 and trim 512.

Co-simulation
-------------

``model/kobring_ctrl_cosim.sv`` packs the ports into one 25-bit input and one 32-bit output for ngspice's
``d_cosim``, because vlnggen reorders separate ports. The output carries the trim code as a number (32 times
the ones of ``trim_therm`` plus ``trim_bin``).

.. list-table:: Co-simulation vectors
   :header-rows: 1

   * - bits
     - signal
   * - ``in_vec[0]``, ``[1]``, ``[2]``, ``[3]``, ``[4]``, ``[5]``
     - ``ref_clk``, ``rst_n``, ``fb_clk``, ``win_hi``, ``win_lo``, ``reg_we``
   * - ``in_vec[8:6]``, ``[24:9]``
     - ``reg_addr``, ``reg_wdata``
   * - ``out_vec[0]``, ``[1]``, ``[2]``, ``[7:3]``, ``[11:8]``
     - ``pd``, ``preset``, ``cp_en``, ``icp``, ``band``
   * - ``out_vec[21:12]``, ``[23:22]``, ``[24]``
     - trim code, ``divsel``, ``locked``
   * - ``out_vec[25]`` to ``[28]``, ``[31:29]``
     - ``lol``, ``cal_fail``, ``trim_limit``, ``timeout``, state

The library is built in an empty folder with
``ngspice -b vlnggen -- --top-module kobring_ctrl_cosim model/kobring_ctrl_cosim.sv rtl/*.sv``. vlnggen names
its output after the first source ending in ``.v``, so with ``.sv`` sources it writes a file called ``.so``,
which we rename to ``kobring_ctrl_cosim.so``. The instance is

.. code-block:: spice

   actrl [in24 in23 ... in0] [out31 out30 ... out0] logic
   .model logic d_cosim simulation="./kobring_ctrl_cosim.so" delay=1e-12

Note that both node lists are MSB first, because the shim maps list position i to bit msb - i. Verilator's
model is two-state and starts every flop at 0, and an ``rst_n`` held low from time 0 has no falling edge, so
the reset values load only at the first ``ref_clk`` rising edge with ``rst_n`` low. ``rst_n`` must be held
low for a few cycles with ``ref_clk`` running. Inputs other than the clocks should change on the falling edge
of ``ref_clk``, because the model takes one input bit at a time.

``tests/cases/ctrl_cosim.cir`` runs the library with ``fb_clk`` at 250 MHz on every band. The search climbs
to band 15, raises trim to 1023, sets ``cal_fail`` 4.61 us after the search began and locks 257 cycles later,
6.19 us after ``rst_n`` rises at 30 ns.

Checks
------

* Lint: ``verilator --lint-only -Wall --top-module kobring_ctrl rtl/*.sv`` and, for the wrapper,
  ``verilator --lint-only -Wall --top-module kobring_ctrl_cosim model/kobring_ctrl_cosim.sv rtl/*.sv``. Both
  give no warning with Verilator 5.046. Two waivers remain, each explained at its line: ``reg_wdata[15:11]``,
  which no register uses, and the wrapper's read port and status bits that repeat other outputs.
* Synthesis: ``yosys -p "read_slang rtl/*.sv --top kobring_ctrl; hierarchy -top kobring_ctrl; synth -top
  kobring_ctrl; stat"`` with Yosys 0.69 reads with 0 errors and 0 warnings and gives 179 flops, every one with
  an asynchronous reset or set, and about 900 gates. ABC notes once that a network is combinational.
* Reset: ``benches/reset.py`` runs ``benches/reset_tb.sv`` in Icarus Verilog 13 with the inputs at known
  values, ``fb_clk`` free-running, 10 cycles of reset and 2000 cycles after release, while ``reg_addr`` walks
  every address. It counts the output bits of ``kobring_ctrl`` that were X or Z at any falling edge of
  ``ref_clk`` and gives 0 of 115.
* Co-simulation: ``tests/test_ctrl_cosim.py`` builds the library in a temporary folder and runs the deck
  above (about 21 s).
