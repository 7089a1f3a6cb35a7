Loop model
==========

The loop model is an ngspice deck that closes the loop around the control logic with behavioural blocks
fitted to the transistor benches of one corner. It runs the real RTL in d_cosim, so the start-up, the
band search, the lock detector and the drift tracker are the ones that will be built. A cold start of
12 us takes a few CPU-seconds and a 200 us temperature ramp under a minute, which is what lets the logic
bench and the ramp check the loop over many reference cycles.

``kobring/model.py`` writes the deck from a fit (the JSON that the fit bench writes for a corner) and a
case, runs it and reads the results back. The ring's frequency comes from ``model/loop_vco.va``, compiled
with OpenVAF into the run folder.

Blocks
------

Ring
~~~~

The Verilog-A module gives the ring's frequency as a voltage of 1 V per GHz:

.. math::

   f = f_b \, s_b(T) \, \left(1 + k_1(T)\,\Delta v + k_2(T)\,\Delta v^2\right) \, t(c) \, (1 + \delta),
   \qquad \Delta v = v_{ctrl} - v_{dd}/2

* ``f_b`` is the fitted frequency of band b at ``vdd/2``, trim 512 and 25 C. The band input is an analog
  voltage rounded to the nearest code.
* ``k1`` and ``k2`` are each interpolated quadratically through the three fitted temperatures, and so is
  the temperature scale of bands 0, 8 and 15. ``s_b`` of any other band lies on the line in the band code
  between the two fitted bands beside it, so each band drifts by its own amount (fit notes). The temperature
  is a node, so a PWL source can ramp it.
* ``t(c) = 1 + (c - 512) lsb_down`` below code 512 and ``1 + (c - 512) lsb_up`` from 512 up, with the
  code clamped to 0 and 1023. No step is rounded up.
* ``delta`` is a detuning node (ring offset in the cases). A second node, ``hold``, fixes the frequency
  whatever vctrl does, which models a ring that vctrl can no longer reach.

The module is continuous in time. It emits no events, so an XSPICE ``d_osc`` turns its output into ring
edges. The oscillator reads its control only at analog time points, which the 1 ns largest step keeps
well inside one reference cycle.

Divider
~~~~~~~

DIV2 is a ``d_fdiv`` by two. Three ``d_fdiv`` counters divide its output by 8, 9 and 10, and gates
decoded from ``divsel`` pick one of them as ``fb_clk``. The model carries no failure switch. The logic
bench's case of a DIV2 that free-runs at 2.2 GHz below 3.5 GHz edits its own deck
(``free_running_divider`` in ``benches/logic.py``): a behavioural source between the module's divided
output and the edge source gives 4.4 GHz whenever the ring is below 3.5 GHz, so DIV2 delivers 2.2 GHz.

PFD and pump
~~~~~~~~~~~~

Two ``d_dff`` with D high form the PFD. An AND gate whose rise delay is the fitted ``pfd.reset_s`` clears
both. The pump is a current into vctrl:

.. math::

   I = g \, N \, I_u \left(1 + s\,\Delta v\right) \, \mathrm{cp\_en}
       \left((1 + m/2)\,\mathrm{up} - (1 - m/2)\,\mathrm{dn}\right)

where N is the ``icp`` code, ``I_u`` the unit current, s the fitted slope, g the charge gain and m the
mismatch. The fitted static offset ``offset_s`` delays ``fb_clk`` at the PFD, so a positive offset locks
``fb_clk`` early by that amount.

Filter and comparators
~~~~~~~~~~~~~~~~~~~~~~

R, C1 and C2 are the fitted values. While ``preset`` is high, two 100 Ohm switches tie vctrl and the C1
node to ``vdd/2``, as in the transistor filter. Each window comparator is a latch set at one trip point
and cleared at the other, so ``win_hi`` rises at ``hi_rise`` and falls at ``hi_fall``, and ``win_lo``
rises at ``lo_fall`` and falls at ``lo_rise``.

Logic
~~~~~

``model/kobring_ctrl_cosim.sv`` wraps ``kobring_ctrl`` in one 25-bit input and one 32-bit output vector.
ngspice's ``vlnggen`` builds it with Verilator into the run folder from ``rtl/*.sv`` of the project tree.
A ``d_source`` drives ``rst_n`` and the register port from a file that the case writes. Every write is
held from 1 ns before to 1 ns after one rising edge of ``ref_clk``. d_cosim maps the first node of each
vector's list to its most significant bit. Every XSPICE gate, flip-flop and bridge has a 1 ps delay, with
the exceptions noted above.

A ``dac_bridge`` turns the logic's outputs into 0 to 1 V. Linear transconductances into 1 Ohm sum the
``icp``, ``band`` and ``trim`` bits into one node each (``icp_v``, ``band_v``, ``trim_v``), which the pump
and the ring read. Before b69e362 behavioural sources made these sums and were evaluated at every
iteration. In a 40 us ramp at tt the linear form gave the same events, vctrl within 33 nV, and took about
a tenth less CPU.

Readings
--------

The deck writes vctrl, the ring frequency and the temperature every 10 ns, and every event of the logic's
outputs, ``ref_clk``, ``fb_clk`` and the comparators.

=================== ==================================================================================
reading             definition
=================== ==================================================================================
phase error         at each ``ref_clk`` rising edge, the nearest ``fb_clk`` rising edge minus it
cycle slip          ``fb_clk``'s edge count, interpolated at each reference edge, has moved one more
                    whole cycle against the reference count since the start of the check
lock time           from the last reset release or start write to the last rise of ``locked``, which
                    must stay high to the end
final phase error   mean over the last 20 reference cycles
beyond the window   longest stretch of vctrl above ``hi_rise`` or below ``lo_fall``
tracker step        for each trim step while tracking, the largest change of the phase error within one
                    dwell, against the error at the reference edge before the step
tracker burst       tracker steps less than 2 us apart taken together: the largest change of the phase
                    error against the error at the reference edge before the burst's first step, from
                    that edge until 2 us after its last step or the next burst's first step
=================== ==================================================================================

vctrl is read every 10 ns, which is after the pump's ripple on C2 has spread into C1. The comparators see
the ripple, so ``win_hi`` can trip with the sampled vctrl a fraction of a millivolt under ``hi_rise`` (0.25 mV
in the tt ramps below).

Each ramp starts at one end, -40 or 125 C, holds there for 16 us while the loop locks on the band that the
search finds, goes to the other end in 100 us and comes back in 100 us. The model bench runs both in every
mode, six ramps a corner.

The ring's own drift at fixed codes moves vctrl by a few tens of millivolts at most, so it alone would
seldom take vctrl out of the window and the tracker would seldom step. Each ramp therefore adds a detune of
the model's oscillator, planned for every band by ``ramp_plan`` in ``kobring/model.py`` and applied by a
behavioural source that reads the band the logic drives (``ramp_detune_line``), so whatever band the search
keeps gets its own:

* the drift: over each leg the ring, its own drift and the added one together, changes by the fastest drift
  of any band in the corner's fit (``worst_drift``: 809, 745 and 958 ppm/us at tt, ss and ff on the fits of
  99e13e3), slower as it heats and faster as it cools. The drift is taken at the vctrl where the ring stands
  after the lead, because the ring's gain changes with temperature (k1 at ff is 1.55/V at -40 C and
  1.04/V at 125 C), and is added in proportion to the temperature;
* the lead: between 8 and 12 us, after the 8 us lock limit and before the ramp, the ring is moved so that vctrl
  goes toward the window edge that the ramp heads for, to the point from which the drift would take vctrl
  30 mV past that edge at the other end if trim did not move. The lead stops 20 mV inside the edge, and is
  nil where the lock point already lies beyond that point.

So the tracker raises trim in every ramp from -40 C and lowers it in every ramp from 125 C, and each ramp
steps at a rate near the worst drift. The logic bench's tracker cases size their detune with
``detune_to`` of the same code. The first plan sized the lead at the far end alone; at ff from 125 C it put
vctrl 33 mV below the window before the ramp began (failure notes, Ramp lead at the far end).

The ramp passes (``ramp_locked`` 1) when vctrl never stays beyond a window edge for more than two dwells,
``trim_limit`` never sets while vctrl is outside the window, and ``locked`` stays high and ``lol`` low
throughout. ``track_step_ps`` is the largest tracker step and ``track_burst_ps`` the largest burst over the
six ramps. Each is not a number when the tracker never stepped in one ramp or more, and the model bench then
prints the figure as a line with no number, which fails its row alone.

Logic bench
-----------

``benches/logic.py`` runs each case in its own folder, three at a time, and prints a line per case with
the figure it judged, then ``failures`` and ``cases``. It reads ``tests/cases/fit_tt.json`` and
``fit_ss.json``. A fit whose digest is not that of the netlists and fit bench now fails every case, with that
reason on the first line (fit notes). A case that raises an error fails and prints the error, and the bench
exits 1 when any case erred, after printing every line.

===================== =========================================================== ===================
case                  expected                                                    figure
===================== =========================================================== ===================
start in each mode    locked, ``cal_fail`` 0, lock within 8 us                    lock time
start at -40 and 125  the same in the 5.0 GHz mode                                lock time
calibration fails     bands scaled so that band 15 at trim 1023 and ``vdd/2``     time from acquire
                      runs at 4.25 GHz: ``cal_fail`` 1, band 15, trim 1023, pump  to ``timeout``
                      on and preset off, ``locked`` low throughout and
                      ``timeout`` 1000 cycles after acquire began, within 2
free-running DIV2     4.0 GHz mode, band 0 moved to 3.2 GHz so the lowest bands   band kept
                      free-run: the kept band runs above 3.5 GHz and the loop
                      locks
lowest band           4.0 GHz mode, every band scaled so that band 0 runs at      band kept
                      0.99 of the target: band 0 is kept and the loop locks
ring held off         0.3, 2 and 5 % after lock, trim overridden: ``lol`` no      slips before ``lol``
                      earlier than the first slip and within four cycles of the
                      second, and ``locked`` stays low after it
ss at 125 C           5.0 GHz mode: the loop locks within 8 us, ``cal_fail`` 0,   time to the window
                      vctrl inside the window within 1 us of the preset's
                      release
band override         the band below the search's, written after reset: the pin   band
                      holds it, no search runs, and the loop locks at the fitted
                      lock point within 5 mV
trim override         code 300 and a band with its lock point near ``vdd/2``:     trim code
                      the pin holds 300, and after lock a detune that takes
                      vctrl 30 mV past the window leaves it there with lock held
pump override         code 9: the pin holds it, and the pump current that the     pump current
                      loop draws to answer a 1 % ring step is within 5 % of the
                      fit's at that code
loss of lock          ``auto_restart`` set, ring held 5 % off for 0.5 us: the     time to lock again
                      search runs again and the loop locks again
reset in the search   ``rst_n`` low for 0.2 us at 1.5 us: the reset step, then a  lock time
                      clean start
tracker direction     after lock the ring slows until vctrl sits about 30 mV      trim steps
                      above the window: trim rises, vctrl returns inside the
                      window and lock holds
mode change           locked in one mode, CTRL written to the next with start at  time to lock again
                      1 (5.0 to 4.0, 4.0 to 4.5, 4.5 to 5.0 GHz): the reset step,
                      ``lol`` clear, divsel, icp and band of the new mode, no
                      ``timeout``, and lock with vctrl inside the window within
                      8 us of the write
===================== =========================================================== ===================

The tracker case fails when the tracker's sign is reversed. In a run of the bench with that fault applied
to a copy of the RTL, trim fell by 468 codes and vctrl ended at 0.74 V.

Results
-------

The ramps below are the model bench's at 99e13e3 (``signoff sim signoff/kobring.toml model``, each corner's
fit from transistors in the same run, the rest model with the logic in d_cosim), six a corner. Lead and drift
are those that the ramp added to the ring for the band that the search kept. No ramp left the window for
longer than two dwells, and ``locked`` held throughout every one.

====== ======= ===== ==== ======== ======== ====== ===== ========= =========
corner mode    from  band lead     drift    locked steps step      burst
====== ======= ===== ==== ======== ======== ====== ===== ========= =========
tt     4.0 GHz -40 C 6    -8.80 %  -5.14 %  1      100   9.30 ps   25.49 ps
tt     4.0 GHz 125 C 6    +12.42 % +13.85 % 1      105   6.48 ps   17.36 ps
tt     4.5 GHz -40 C 8    -9.64 %  -4.57 %  1      100   8.18 ps   22.83 ps
tt     4.5 GHz 125 C 8    +12.06 % +13.17 % 1      106   6.12 ps   15.85 ps
tt     5.0 GHz -40 C 9    -6.43 %  -3.63 %  1      100   7.25 ps   20.69 ps
tt     5.0 GHz 125 C 10   +9.63 %  +10.98 % 1      106   5.84 ps   14.56 ps
ss     4.0 GHz -40 C 10   -7.54 %  -3.74 %  1      125   9.00 ps   52.60 ps
ss     4.0 GHz 125 C 10   +17.40 % +13.14 % 1      107   5.85 ps   19.03 ps
ss     4.5 GHz -40 C 11   -5.73 %  -2.60 %  1      124   8.50 ps   46.40 ps
ss     4.5 GHz 125 C 12   +9.75 %  +10.52 % 1      108   5.84 ps   17.59 ps
ss     5.0 GHz -40 C 12   -6.19 %  -1.45 %  1      124   8.10 ps   42.80 ps
ss     5.0 GHz 125 C 13   +9.63 %  +9.22 %  1      107   5.52 ps   16.20 ps
ff     4.0 GHz -40 C 0    -11.30 % -7.32 %  1      106   11.40 ps  46.19 ps
ff     4.0 GHz 125 C 0    +4.76 %  +14.75 % 1      206   7.82 ps   13.63 ps
ff     4.5 GHz -40 C 1    -3.91 %  -7.03 %  1      106   10.20 ps  41.17 ps
ff     4.5 GHz 125 C 2    +9.77 %  +14.02 % 1      206   7.36 ps   12.56 ps
ff     5.0 GHz -40 C 4    -5.74 %  -6.13 %  1      106   9.10 ps   37.04 ps
ff     5.0 GHz 125 C 4    +12.77 % +13.29 % 1      206   6.95 ps   11.67 ps
====== ======= ===== ==== ======== ======== ====== ===== ========= =========

Every ramp took 100 to 206 tracker steps. The worst burst at each corner is from -40 C in the 4.0 GHz mode:
25.49 ps at tt, 52.60 ps at ss and 46.19 ps at ff, over the project row's 35 ps at ss and ff (failure notes,
Tracker bursts). The ramps from 125 C give 11.67 to 19.03 ps. The ff ramps in the 4.0 GHz mode run on band 0,
which the search now keeps. The bench took 15.16, 13.84 and 15.52 CPU-minutes at tt, ss and ff on a shared
eight-core machine, with its fit and the loop bench's runs beside it.

On the logic bench at 99e13e3 (``signoff sim signoff/kobring.toml logic``, 1.20 CPU-minutes) all 22 cases
pass. The three mode changes locked again 3.612, 3.900 and 4.188 us after the write, the lowest-band case
kept band 0 and locked in 2.888 us, and calibration_fails set ``timeout`` 4 us after acquire began with
``locked`` low throughout. With the tracker fault applied to a copy the bench failed 2 cases.

On the second cut's fits with the 4 kOhm filter (cd77f22, ``signoff sim signoff/kobring.toml logic`` on two
cores, 0.54 CPU-minutes) 16 of the 17 cases of the logic bench pass. Lock took 3.608, 3.896 and 4.188 us in
the 4.0, 4.5 and 5.0 GHz modes at tt, on bands 6, 8 and 9. The tracker case fails with no trim step (vctrl
ends at 0.566 V), because its drift comes from the fit's temperature drift, which the second cut nearly
lacks. The thermal ramps of the model bench step no trim either (Model bench, Second cut).

The rest of this section comes from the model with the first ring's fits. In the first runs of the logic
bench every case passed except the ring held 0.3 % off, where the logic locked again about 1 us
after ``lol`` (between the slips, which come every 333 cycles). Without ``auto_restart`` the sequencer now
stays in acquire until ``lol`` is cleared, and all 17 cases pass (hand run of the bench, 78 CPU-seconds).
Lock took 3.75, 4.04 and 4.33 us in the 4.0, 4.5 and 5.0 GHz modes at tt, counted from reset release in the
5.0 GHz mode and from the start write in the other two.

With the first ring's fits, each ramp below is one run from -40 C, with the band left to the search or
overridden half a step off:

====== ======= ========= ============= ================= ==============
corner mode    band      ramp_locked   track_step_ps     beyond window
====== ======= ========= ============= ================= ==============
tt     4.0 GHz search    1             no step           0
tt     4.5 GHz search    1             7.9               0
tt     5.0 GHz search    1             7.5               0
tt     4.0 GHz half step 1             8.5               0
tt     4.5 GHz half step 1             7.8               0
tt     5.0 GHz half step 1             7.2               0
ss     5.0 GHz search    1             7.6               0
ss     4.0 GHz half step 1             9.3               0
ss     5.0 GHz half step 0             7.4               0
ff     5.0 GHz search    1             no step           0
ff     4.0 GHz half step 1             8.0               0
ff     5.0 GHz half step 1             6.7               0
====== ======= ========= ============= ================= ==============

The ss ramp with the band half a step off failed on a loss of lock at 93.6 us with no cycle slip. Counted
at each reference edge, the difference of reference and ``fb_clk`` edges only moved between two adjacent
values after the lock count began, each time the phase error crossed zero, and ``lol`` followed such a
crossing by three cycles. The lock detector now needs two cycles outside its band while locked, and the
same ramp run again holds lock (ramp_locked 1, largest tracking step 7.4 ps), as does the tt ramp in the
4.0 GHz mode. The table above is from the runs before that change, of a ramp that no longer runs: the
model bench now runs the ramps from both ends with the band from the search (above).

In the model bench at b69e362 a cold start cost about 2 CPU-seconds and a ramp 25 to 30, after about 12 s to
build the logic. The whole logic bench took 77 CPU-seconds in an earlier revision.

Model bench
-----------

``benches/model.py`` takes the corner's fit, writes it, and then runs the model's analyses. The fit is the
committed one of the corner (``tests/cases/fit_tt.json`` and the others) when its digest is that of the
netlists and fit bench now and it was made at the bench's corner in every value (``committed`` in
``kobring/fit.py``), because the fit bench would make the same fit from the same sources there. Otherwise,
as in a fault's copy of a pump netlist, at twice the wire load or at a crossing, the bench characterises the
blocks at the corner with the decks of ``benches/fit.py`` first, and takes from the committed fit each part
whose own files are unchanged (see the fit notes). ``model_fit`` says which it took. The fit carries the
ring's noise sources, so the noise budget runs only the pump's ``.noise`` deck. The analyses are the noise
budget's pump run, a cold start in each mode,
a ramp from each end in each mode, and the phase-domain AC deck. The decks run as parallel workers with one
ngspice thread each, and there are never more workers than half the cores the bench is given
(``ngspice.workers``), because sign-off runs as many benches at once as there are cores. The bench prints the rows' figures, then ``fit_cpu_minutes`` and ``cpu_minutes``,
its own CPU with that of every run it started.

To cut the bench's CPU we changed how the runs are made and kept every analysis, mode, length and limit:

* The noise budget's transistor runs take the merged cells, its ISF kicks are planned on the band's fitted
  frequency, and its ``.noise`` goes straight to gmin stepping (see the noise notes).
* The fit's window deck runs a shorter ramp (see the fit notes).
* The model deck sums the logic's bits with linear sources (above).
* The workers follow the cores. At a43963c three workers shared two cores. They now take half the cores,
  one on two, because sign-off runs a bench on each core.

The CPU of identical decks moved by up to half between runs made at different loads of the machine, so the
bench before and after was run side by side, each pinned to one core of its own (tt, signoff sim, runs
sim-ab-before at a43963c and sim-ab-after at b69e362). CPU-seconds of each group of runs:

======================================  ==========  ==========
Runs                                    a43963c     b69e362
======================================  ==========  ==========
fit: bare and loaded band runs          69          61
fit: eleven ring points                 65          59
fit: window deck                        24          17
fit: pump sweep and five charge decks   15          14
logic build                             15          12
noise: ISF transient                    190         105
noise: ring and pump ``.noise``         21          14
cold starts                             8           6
ramps                                   114         87
AC deck and VCO builds                  2           2
bench (``cpu_minutes``)                 8.71 min    6.30 min
======================================  ==========  ==========

Both runs gave the same figures except rj_ps, which moved from 10.847 to 10.833 ps with the new kick plan.
At a43963c the ISF transient and the ramps ran three to a core and lost most to that. On two cores, run one
after the other (runs sim-pair-before and sim-pair-after), the bench took 6.41 CPU-minutes and 4.12 minutes
at a43963c and 5.81 CPU-minutes and 3.18 minutes at 853de90. Alone on a quiet machine a43963c had taken
5.48 CPU-minutes and 3.44 minutes. The noise budget's ISF transient and the three ramps still take more
than half of the bench, and the fit's decks stay near what their figures need.

Bandwidth cases
~~~~~~~~~~~~~~~

bandwidth_low, bandwidth_high and peaking come from the phase-domain AC deck of ``kobring/loopgain.py``,
with one loop instance a case, all in one run. The cases are the three modes, R at 0.8, 1.0 and 1.2 of
nominal, C1 and C2 together at the same three factors, and Kvco at -40, 25 and 125 C, 81 in all. The
factors are on the nominal filter, whatever the corner's own rscale and cscale.

The pump reference is a V/R leg on a resistor of the filter's kind, so the pump current moves with R. Each
case takes the unit current that the fit measured with every resistor at the case's R, at the corner's
process, supply and temperature (fit notes), times the corner's charge gain. At tt the fit holds all three
R points. At ss and ff the corner's own R is one of the ends, and the current at R x1.0 is interpolated
with Icp R taken as linear in R between the ends. The cases used to scale the corner's current by 1/R,
which the V/R leg gives only while the pump mirror has headroom. At ss and 125 C with R and C at 0.8 the
pump bench reads Icp R 15% short (corner notes).

The model bench gave the figures below before (a5236b4, 1/R) and after (b195275, measured) the change
(``signoff sim signoff/kobring.toml model --corner tt``, and ``ss``, ``ff``, each run pinned to one core,
fits from transistors at the corner, bandwidth and peaking from the model). The pump currents are those
of the fit in the run after the change.

============================ ========== ========== ========== ========== ========== ==========
figure                       tt, 1/R    tt         ss, 1/R    ss         ff, 1/R    ff
============================ ========== ========== ========== ========== ========== ==========
unit current at R x0.8       3.113 uA   3.013 uA   2.850 uA   2.513 uA   3.325 uA   3.325 uA
unit current at R x1.0       2.491 uA   2.491 uA   2.280 uA   2.146 uA   2.660 uA   2.692 uA
unit current at R x1.2       2.075 uA   2.116 uA   1.900 uA   1.900 uA   2.216 uA   2.270 uA
least bandwidth              6.945 MHz  6.700 MHz  7.518 MHz  6.556 MHz  6.116 MHz  6.116 MHz
greatest bandwidth           15.449 MHz 15.794 MHz 16.707 MHz 16.707 MHz 13.646 MHz 14.044 MHz
peaking                      0.919 dB   0.942 dB   0.869 dB   0.956 dB   1.004 dB   1.004 dB
random jitter (estimate)     2.225 ps   2.225 ps   2.436 ps   2.508 ps   2.185 ps   2.169 ps
bench CPU                    9.45 min   9.47 min   8.92 min   7.95 min   9.76 min   8.10 min
============================ ========== ========== ========== ========== ========== ==========

Over the three corners bandwidth_low still reads 6.116 MHz at ff (4.0 GHz mode, Kvco at 125 C), where R
at 0.8 is the corner's own and the current was measured before, bandwidth_high 16.707 MHz at ss (5.0 GHz
mode, R and C at 1.2, Kvco at -40 C), and peaking 1.004 dB at ff (4.0 GHz mode, R and C at 0.8, Kvco at
125 C). ss moves most. Its least bandwidth falls by 13% to 6.556 MHz (4.0 GHz mode, R at 0.8, C at 1.0,
Kvco at 125 C), because the pump gives 12% less current there than 1/R. The least bandwidth at every corner
now sits at R x0.8, where the current falls short of 1/R at tt and ss. The noise budget takes its loop
shaping from R x1.0, so the jitter estimate moved at ss and ff, where that current is now interpolated.
The bench CPU includes the fit and was taken on a loaded machine, so it differs between runs by more than
the two pump sweeps that were added.

Second cut
~~~~~~~~~~

On the second cut of the ring the model bench gave the figures below (``signoff sim signoff/kobring.toml
model``, each run on one core of its own, fits from transistors at the corner, the rest model). The first
columns have the filter's R at 5 kOhm (4fb180c), the others at 4 kOhm (3d265e5). tt was not run at 5 kOhm.

======================== ============ ============ ============ ============ ============
figure                   ss, 5 kOhm   ff, 5 kOhm   tt, 4 kOhm   ss, 4 kOhm   ff, 4 kOhm
======================== ============ ============ ============ ============ ============
fitted k1 at 25 C        166 %/V      132 %/V      146 %/V      166 %/V      132 %/V
least bandwidth          9.502 MHz    7.693 MHz    6.722 MHz    7.324 MHz    6.021 MHz
greatest bandwidth       22.073 MHz   17.956 MHz   15.464 MHz   16.999 MHz   13.850 MHz
peaking                  0.986 dB     0.715 dB     0.940 dB     0.885 dB     1.015 dB
random jitter (estimate) 10.123 ps    49.745 ps    10.999 ps    10.926 ps    53.006 ps
reference spur           -114.5 dBc   -133.1 dBc   -123.8 dBc   -114.5 dBc   -133.1 dBc
cold start, worst mode   4.620 us     3.324 us     4.188 us     4.620 us     3.324 us
ramp locked              1            1            1            1            1
tracking step            no step      no step      no step      no step      no step
fit CPU                  1.86 min     2.05 min     2.01 min     1.80 min     1.92 min
bench CPU                4.32 min     4.77 min     4.62 min     4.46 min     4.96 min
======================== ============ ============ ============ ============ ============

With R at 4 kOhm the bandwidth runs from 6.021 MHz (ff, 4.0 GHz mode, R at 1.0 and C at 0.8 of nominal,
Kvco at 125 C) to 16.999 MHz (ss, 5.0 GHz mode, R and C at 1.2, Kvco at -40 C), around a geometric centre
of 10.1 MHz, so bandwidth_low keeps 20% and bandwidth_high 15% of margin. The worst peaking is at the low
end (4.0 GHz mode, R and C at 0.8, Kvco at 125 C) at every corner. The cold start does not move, because
the lock count sets it.

The tracker made no trim step in any ramp at any corner, because the second cut barely drifts with
temperature. The bench then printed ``track_step_ps`` as a line with no number, which failed tracking_step
alone.

With the ramp's drift that follows the temperature (above), the model bench was run again at each corner
(``signoff sim signoff/kobring.toml model`` at 6dd029a and f941da0, which differ only in these notes, each run
pinned to one core, fits from transistors at the corner, the rest model). Every figure outside the ramps is
the same as at 3d265e5 with 4 kOhm, except the jitter estimate at ff (53.008 ps). In every ramp the tracker
raised trim only, in two bursts of 48 to 62 steps (one every dwell) between 91 and 111 us, and vctrl never
stayed beyond a window edge (0.0 ns):

====== ======= ====== ========== ============= ========= ============== ===========
corner mode    band   offset     drift, 125 C  steps     largest step   locked
====== ======= ====== ========== ============= ========= ============== ===========
tt     4.0 GHz 6      -3.99 %    -9.65 %       122       9.20 ps        1
tt     4.5 GHz 8      -5.19 %    -9.12 %       120       8.50 ps        1
tt     5.0 GHz 9      -1.62 %    -8.96 %       119       7.80 ps        1
ss     4.0 GHz 10     -1.78 %    -10.42 %      100       9.70 ps        1
ss     4.5 GHz 11     -0.10 %    -9.26 %       98        8.90 ps        1
ss     5.0 GHz 12     -0.86 %    -9.33 %       98        8.20 ps        0
ff     4.0 GHz 0      -9.33 %    -8.93 %       111       8.60 ps        1
ff     4.5 GHz 1      -1.57 %    -8.97 %       111       8.00 ps        1
ff     5.0 GHz 4      -3.29 %    -8.73 %       109       7.30 ps        1
====== ======= ====== ========== ============= ========= ============== ===========

So ``track_step_ps`` reads 9.2, 9.7 and 8.6 ps at tt, ss and ff, and ``ramp_locked`` 1, 0 and 1. The ss ramp
in the 5.0 GHz mode lost lock at 105.956 us (115.0 C, vctrl 0.428 V, trim 610) with no cycle slip. Rebuilt
by hand from the edge times, the difference of reference and ``fb_clk`` edges stayed within one count of its
value at the start of the lock count for the whole run. ``lol`` set 16 ns after the phase error crossed zero,
which it did slowly (about 0.3 ps a cycle) after the ramp's second burst of 48 steps (102.3 to 105.3 us).
This is the loss of lock without a slip that the lock detector's two-cycle rule was meant to cure, and the
row is left failing. The bench took 4.60, 4.28 and 4.68 CPU-minutes at tt, ss and ff, 1.83 to 1.92 of them
in the fit.

A hand run of the tt ramp in the 5.0 GHz mode with trim overridden at 512 shows the drift's reach: vctrl
rose to 0.4915 V against the planned 0.4916 V (``hi_rise`` 0.4616 V), stayed beyond the window for
33.15 us, and the ramp failed with no tracker step.

Random jitter rose with the lower bandwidth (10.12 to 10.93 ps at ss, 49.7 to 53.0 ps at ff). Nearly all of
it is current noise into vring (97.7 to 99.9% at the three corners), which finding RV-12 of the design
review addresses.

With the pump's unit mirror doubled (``tests/faults/pump_mirror_doubled.patch`` applied to a copy of
3d265e5), the model bench at ss read the greatest bandwidth as 37.084 MHz and the peaking as 2.297 dB, so
bandwidth_high fails as it must. The fitted unit read 2.957 uA against 1.900 uA and the charge gain 0.919
against 0.743.

Start-up sequence
-----------------

``make`` with no target runs ``make start``, the model's cold start at tt in the 5.0 GHz mode from the tt
fit, in ``build/start``. It prints the lock time, the final phase error, the band, trim, vctrl and ring
frequency at the end of the run, the time of each moment below after the reset release, and the least and
greatest bandwidth and the peaking of the phase-domain deck over the spread. It draws
``build/start/cold_start_tt.png`` and takes about 30 s, most of it the Verilator build of the logic. The
transistor loop is ``make loop``, about 12 CPU-minutes at tt on two cores (loop notes).

We read each moment from a logic output or from the model's phase error (``kobring/startup.py``):

=========================== ===================================================
moment                      read from
=========================== ===================================================
reset released              ``rst_n`` rises in the stimulus
bias starts                 ``pd`` falls as ``state`` leaves RESET
bias settled, search starts ``state`` enters SEARCH
band found                  ``state`` leaves SEARCH for ACQUIRE
acquire starts              ``preset`` falls and ``cp_en`` rises
lock                        last rise of ``locked``
into track                  ``state`` enters TRACK
phase settled               phase error stays within 5 ps to the end of the run
=========================== ===================================================

Each moment is looked for after the one before it. Signals that one ``ref_clk`` edge drives must move
within 1 ns of each other, and the run must end locked in TRACK. A moment that is not found fails the
run. Band found and acquire starts fall on one edge, and so do lock and into track, because ``locked`` is
the detector's lock gated by the TRACK state.

``make start-timing`` runs the cold start in the 5.0 GHz mode with each fit, at the fit's own corner
temperature (tt 25 C, ss 125 C, ff -40 C). In its run the times after the reset release were, in us:

=========================== ======= ======= =======
moment                      tt      ss      ff
=========================== ======= ======= =======
bias starts                 0.008   0.008   0.008
bias settled, search starts 0.520   0.520   0.520
band found, acquire starts  3.160   3.592   2.296
lock, into track            4.188   4.620   3.324
phase settled               4.636   6.352   3.216
=========================== ======= ======= =======

These are the second cut's fits with the 4 kOhm filter (cd77f22). The search ended on band 9 at tt, 12 at
ss and 4 at ff, with trim at 512. The three runs took 12.4 CPU-seconds. Lock comes 1.028 us (257 reference
cycles) after acquire starts at every corner, so the lock detector's count was never restarted. At tt and
ss the phase settles 0.45 and 1.73 us after the lock flag, on the tail of the filter zero, and at ff
0.11 us before it.

Plots
-----

``make model-plots`` draws the first two plots below into ``doc/plots`` from the model with the tt fit.
``make plots RUN=<sign-off run>`` draws the tuning curves from the ring bench's ``ring_bands.txt`` tables of
that sign-off run (transistors), one plot a corner with its -40 and 125 C runs, beside the lock transients.

==================================== ======================================================================
plot                                 content
==================================== ======================================================================
``cold_start_tt.png``                ring frequency, band and trim, vctrl and phase error of the cold start
                                     in the 5.0 GHz mode, with the steps of the sequence shaded and the
                                     rise of ``locked`` marked
``thermal_ramp_tt.png``              temperature, band and trim, vctrl and phase error over the ramp in the
                                     5.0 GHz mode, with the band left to the search
``tuning_curves_{tt,ss,ff}.png``     frequency of bands 0 to 15 against vctrl at trim 512
==================================== ======================================================================

In the tt ramp of the plot (``ramp_locked`` 1, 77 CPU-seconds with the logic build) the tracker made all
its 37 steps within 2.3 us, one every dwell of 16 cycles, while vctrl stayed above ``hi_fall`` near
125 C. Each step moved the phase error by at most 7.5 ps against the error before it, but over the whole
burst the error went from +15.7 ps to -63.8 ps before the loop pulled it back to about -14 ps.

What the model leaves out
-------------------------

* ``pd`` does not stop the ring. The logic counts no ``fb_clk`` edges until the search, so the
  sequence is unchanged.
* There is no noise or jitter, no supply dependence and only the ring follows the temperature node. The
  pump, filter and comparators keep the values of the fit's corner.
* The eight output phases, the taps and the output buffers are not modelled.
* The logic is zero-delay, and ``fb_clk`` reaches it 1 ns after the PFD sees it. d_cosim drops an input
  change that comes less than about a picosecond before another input's change, and a locked loop's
  ``fb_clk`` and ``ref_clk`` rise within a picosecond (failure notes, Feedback edges lost in the
  co-simulation). The delay keeps the two apart, so the model never shows the synchroniser's one-count
  ambiguity, which the lock detector's test in Icarus covers.
