Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and who were given only the
requirements and the plan. Each finding below was shown with a failing case worked by hand, and the plan was
changed before any circuit was drawn. No limit was eased. A second review of the plan added R-1 and R-2.

Status says where the covering test stands now: met (the test runs in sign-off and passes), pending (it runs or
is listed in ``signoff/pending`` with its reason) or later (the part it needs is not built yet, and the case is
listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-1
     - Band overlap under a third: a 9% span against a 6.7% step between bands 14 and 15 at tt, and 10 to 18%
       overlap at ss, where only the bank's capacitors take the +20% spread.
     - serious
     - Span of at least 1.5 times the largest step at every corner with Kvco at its low end (Kvco about 80%/V
       over a 210 mV window), pump unit cut to 2.5 uA so that the loop gain is unchanged.
     - ``ring_band_overlap`` at every corner, -40 and 125 C. Met: least overlap 48.4% at ss and 125 C (ring bench, the sign-off run of 9d853f2, with ss at -40 C from a hand run of the repaired bench).
   * - DR-2
     - A beta-multiplier pump reference holds gm*R, not I*R, so Icp*R follows temperature: 21.4 MHz at ss and
       4.8 MHz at ff in the 4.0 GHz mode.
     - serious
     - Pump current from a V/R leg in the bias: an amplifier forces a fraction of vdd across a resistor of the
       filter's kind, so Icp*R = k*vdd.
     - Pump bench printing the Icp*R error at every corner and both temperature ends. Met (row ``pump_icp_r``, Icp*R over vdd within +-7%).
       Model bandwidth rows at every corner, with R and C each at 0.8, 1.0 and 1.2 of nominal and the pump current
       following 1/R. Met in the sign-off run of 10e533f: 5.76 MHz (ff, 4.0 GHz mode) to 15.26 MHz (ss, 5.0 GHz
       mode), peaking at most 0.88 dB (model bench).
   * - DR-3
     - A resistor-set ring bias makes the ring current follow 1/R, and band 15 reaches only 3.1 to 4.7 GHz at ss.
     - serious
     - The ring's current comes from a beta multiplier whose resistor is a triode MOS, so only the bank's
       capacitors carry the passive spread.
     - ``ring_high_end`` at ss and ``ring_low_end`` at ff, both temperature ends, bias on transistors. Met: band 15 at vhi 5.975 GHz at ss and 125 C, band 0 at vlo 3.685 GHz at ff and -40 C (ring bench, the sign-off run of 9d853f2, with ss at -40 C from a hand run of the repaired bench).
   * - DR-4
     - A tailless latch with an AC-coupled, near-threshold clock free-runs near 2.2 GHz at its output when the
       clock is slow, so the band search keeps band 0 in the 4.0 GHz mode and never locks.
     - serious
     - Static divider with a DC-coupled full-swing clock and a hold gain above 1 at ss and 125 C. The search
       accepts a band only if its count rises over the last band's.
     - ``divider_no_false_count`` (clock held still and at 1 to 3.5 GHz). Met at every corner and both temperature ends (0.897, the chain dividing exactly by 20).
       Logic-bench case ``divider_free_running`` (DIV2 free-running at 2.2 GHz below 3.5 GHz, 4.0 GHz mode): met,
       the search passed the four free-running bands and kept band 6, and the loop locked (sign-off run of 10e533f). It needed a second
       rule, because a W = 32 count is good to one count: the climb ends only on a rise of two at W = 128.
   * - DR-5
     - Lock and loss of lock by 32-cycle counts accept a loop that slips a cycle every 200 ns.
     - serious
     - Lock from the running difference of reference and feedback edges, loss of lock when it moves by 2.
     - Logic bench cases ``held_off_2`` and ``held_off_5``. Met: lol after the first slip, locked stays low
       (logic bench, sign-off run of 10e533f).
   * - DR-6
     - At ss in the 5.0 GHz mode band 15 at vmid gives 4.79 GHz, so every start sets cal_fail.
     - serious
     - Band 15 sized for 5.0 GHz at vmid at ss at both temperature ends, trim raised in 1% steps before
       cal_fail is set.
     - Logic bench case ``ss_hot_start`` with the committed ss fit at 125 C. Met: cal_fail 0, band 14, vctrl
       never left the window after release (logic bench, sign-off run of 10e533f).
   * - DR-7
     - Transistor-weighted trim cells give MSB steps of 0.23%, a 43 to 60 ps phase kick.
     - serious
     - Resistor-set weights (31 equal branches and an R-2R ladder) with switch Ron under 1% of the branch.
     - ``trim_step`` at every corner and both temperature ends. Met: largest step 0.031% at ss and -40 C (ring bench, the sign-off run of 9d853f2, with ss at -40 C from a hand run of the repaired bench). The 20-seed DAC mismatch target is not built yet.
   * - DR-8
     - 300 ns of transistor loop neither settles nor shows lock, and costs about 28 minutes.
     - serious
     - vctrl preset to the lock point on the transistor ring, a 20 ps phase step, 250 ns on transistors judged
       on exact counts and settling, plus a model run for the tail. Lane loads are one sized inverter a phase.
     - Loop bench (``lock_typical``, ``lock_every_corner``, ``model_agreement``) with its CPU time recorded.
       Met in the sign-off run of 9d853f2: the loop locks at tt, ss and ff in the two-run form, the
       settling run agrees with the check within 17.0% of the step, and the bench takes 45 to 57 CPU-minutes a
       corner (datasheet).
   * - DR-9
     - CI as planned costs about 480 CPU-minutes.
     - serious
     - One stepped transient for the ring, a DC sweep for the trim, bisection for the divider edges, block rows
       at -40 and 125 C only, budget 240 CPU-minutes.
     - CPU time of every bench from one whole sign-off run, in the datasheet. Met under the budget that RV-21
       set: the whole ``.ci/run`` of 60c6109 on 2 cores took 66.5 minutes and 129.7 CPU-minutes, and that of
       f10da6a on 8 cores 23.7 minutes and 144.4 CPU-minutes.
   * - DR-10
     - Phase spacing with 0.7 ps sigma and 0.5 ps systematic fails 29% of seed sets, and a single-instance
       buffer input has an 11 mV trip offset.
     - serious
     - Sigma under 0.55 ps, buffers sensing each node against its complement, four parallel instances at
       sensitive positions.
     - ``phase_spacing`` (20 seeds at ss) and the 200-seed make target ``spacing-200``.
       Pending: in the sign-off runs of 9d853f2 and 4f68854 at ss, 4 of 20 seeds found no 5.0 GHz point
       (three did not oscillate after the pd pulse, one ran 20% slow), so the row has no figure, and the
       other 16 reach 18.6 ps, alternating between adjacent phases. Cross-coupled pairs of 1/4 and 1/8 of a
       stage were tried by hand on five seeds (ring notes, Phase spacing attempts): the first cost band 15
       its margin, and with the second seeds still latched in common mode. Three attempts are recorded.
   * - R-1
     - The ring has a stable state that never oscillates: stages 1 and 3 with both outputs high and 2 and 4 with
       both low hold each other through the crossed connection, and the weak pairs lose. A ring that powers up
       with all nodes equal can settle there, and no bench that starts from initial conditions would see it.
     - serious
     - pd high forces the ring's nodes to complementary levels and cuts its current, so the ring leaves power-down
       in the differential state.
     - Project row ``ring_start``: start-up from pd falling with no initial conditions, bias on transistors, at
       every corner and both temperature ends. Met without mismatch: the ring starts within 0.19 ns at every point (ring bench, the sign-off run
       of 9d853f2, with ss at -40 C from a hand run of the repaired bench). Open under mismatch: at ss
       three of twenty seeds of the spacing bench did not oscillate after its 20 ps pd pulse, which leaves
       the bias on. A start from the IP's full power-down under mismatch has not been run (listed in
       ``signoff/pending``).
   * - R-2
     - The ramp test applies each tracker step as at least 0.05%, so the model's trim has far more range and
       speed than a real trim whose LSB is 0.015%, and the ramp can pass while the real trim runs out.
     - serious
     - The ramp analysis uses the fitted LSB and the real code limits and fails if trim_limit is reached with
       vctrl outside the window. The 0.05% step is used only in a separate run for ``tracking_step``.
     - Met: the model bench's ramps use the fitted LSBs and the real code limits and fail when trim_limit sets
       with vctrl outside the window. Following RV-6, ``tracking_step`` is taken from the same ramps with the
       fitted LSB, not from a 0.05% step.

A minor finding, that the band search takes 3.4 to 3.6 us rather than 3.0 us, changed the cold-start budget to
6.1 us. It is covered by the ``cold_start`` row: at most 4.76 us (ss, 5.0 GHz mode, sign-off run of 10e533f).

Review of the first loop
------------------------

The first landed loop (every block on first-cut transistors, the loop in the two-run form) was reviewed in
the same way, from its netlists, logs and waveforms and from one sign-off run of that commit. The findings and
the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - RV-1
     - The loop settles 8.6 ps off at tt. In the PFD the pass gate that makes upb and dnb switched about 3 ps
       ahead of the inverters that make up and dn, so the pump's net charge was zero at +7.8 ps of input skew.
     - serious
     - A weak cross-coupled pair on up/upb and on dn/dnb makes each pair cross at one instant, and the
       complement drivers are sized so that the charge injection cancels at matched inputs. The settling run's
       behavioural feedback edge is fitted to the counter's own edge (20 to 80% rise time).
     - Pump bench figure ``static_offset_ps`` at vctrl 0.35, 0.5 and 0.65 of vdd, project row ``static_offset``
       (at most 2.5 ps) at every corner and both temperature ends; ``lock_typical``. Met in the sign-off run of 9d853f2:
       static offset -1.62 to +1.74 ps over the corners (pump bench), and the settling run at tt ends 0.04 ps
       off, so ``lock_typical`` is met. Outside the sign-off the offset misses at twice the wire load (+2.78 ps
       at tt, make wires at cbfc0da) and at ff with R and C at 1.2 (+3.61 ps, crossing run of 3819d2a), both
       open in ``signoff/pending``.
   * - RV-2
     - Band 0 at the low window edge reads 3.903 GHz at ff and 125 C (limit 3.9 GHz), and ff at -40 C was
       never measured.
     - serious
     - The fixed ring source was cut from 80 to 60 fins and the band unit raised from 3.3 to 3.5 fF, which
       moves band 0 at ff down by about 9% and band 15 at ss by about 3%.
     - ``ring_low_end`` and ``ring_high_end`` at every corner and both temperature ends. Met: band 0 at vlo reads 3.685 GHz at ff and -40 C (5.5% margin) and 3.643 GHz at ff and 125 C, band 15 at vhi 5.975 GHz at ss and 125 C (ring bench, sign-off run of 9d853f2).
   * - RV-3
     - The ring bench lost its rows to a power-down check that no row uses, read its gain across start-up
       drift and had gates too short for the slow bands. The spacing bench started the ring from a uic preset,
       so vctrl moved nothing. kobring_tapload tied drain, source and bulk to one rail, which left a singular
       matrix in every ring and loop run.
     - serious
     - Ring rows printed first, power-down current in its own short run, gates of at least 1.5 periods of the
       slowest band, gain from settled off/on/off segments, one retry at a 1.5 ps step. Spacing runs start
       from the operating point with rshunt, vctrl is clipped to the window and drifting runs are rejected. The
       replica is an inverter with a DC path whose gate charge matches a divider clock pin.
     - Ring bench at all six points, spacing bench at ss, loop preset at ss, unit tests of the gain and of the
       drift check. Ring bench: rows at five points in the sign-off run of 9d853f2, and at ss and -40 C from a hand run
       after a further repair (the segment after a vctrl step is no longer measured). Spacing bench: runs at
       ss from the operating point, but 4 of 20 seeds found no 5.0 GHz point, so ``phase_spacing`` stays
       pending (see DR-10). Loop preset at ss: met, the preset found band 14 at 0.3254 V and the loop locked there.
   * - RV-4
     - The pump bench took the last sample of a run that ended 130 ns (bias) and 430 ns (preset) after the
       event as the final value, so a 120 ns tail would read 406 ns instead of 613 ns and pass.
     - serious
     - Each settling run lasts the 500 ns limit plus three time constants and its tail must be flat.
     - Unit test with a 120 ns exponential tail over 350 mV that must read about 613 ns; ``bias_settle`` and
       ``preset_settle``. Met: the unit test reads 605 ns, and the sign-off run of 9d853f2 gives 34.0 ns and 414.1 ns at ss.
   * - RV-5
     - The PFD and pump deliver 0.77 to 0.85 of the ideal charge per picosecond of error, so the least
       bandwidth falls to about 5.2 MHz and an ideal-PFD model overstates the loop gain by about 30%.
     - serious
     - The model's pump carries the charge against phase error fitted from the pump bench, and the pump unit
       rises if the bandwidth margin stays under 10%.
     - Model bandwidth rows and ``model_agreement`` at every corner. The fit bench measures the charge against
       0 to 20 ps of error (0.66 to 0.74 of the ideal at ff, tt and ss), and the least bandwidth is 5.76 MHz at ff
       in the 4.0 GHz mode, a 15% margin (sign-off run of 10e533f), so the pump unit was not raised. ``model_agreement`` compares the
       loop bench's settling run, on the loop model's oscillator and dividers fitted to the preset at that
       corner, with the transistor check (7.8, 17.2 and 5.4% at tt, ss and ff, sign-off run of a0c22ab).
   * - RV-6
     - The trim LSB is 0.015 to 0.019% and the ring drifts 715 to 818 ppm/C at fixed codes, so one LSB every
       34 cycles only just keeps pace with the thermal ramp.
     - serious
     - TRACK.dwell resets to 16 cycles, and the model applies the fitted LSB and the real code limits.
     - Model ramp in every mode at every corner with the band overridden so that the target sits half a band
       step off centre, with the fitted LSBs and the codes clamped at 0 and 1023. Met at tt, ss and ff in the
       sign-off run of 10e533f: locked in every mode, no time beyond the window, largest tracking step 9.4 ps
       (ss, 4.0 GHz mode). The model takes the drift of its reference band for every band,
       which understates the top bands' drift (listed in ``signoff/pending``).
   * - RV-7
     - The landed sign-off run took about 280 CPU-minutes, with several benches stopping early.
     - serious
     - The model is characterised by short block decks, and each bench's time limit follows its measured time.
     - CPU time of every bench from one whole sign-off run, in the datasheet. The ring, divider and loop
       benches run on cells with parallel devices merged, and the loop bench takes 8.9 to 11.9 CPU-minutes a
       corner. Met with RV-21 (whole runs of f10da6a on 8 cores and 60c6109 on 2).
   * - RV-8
     - A cycle slip moves the running edge difference by one, not two, and a loop 0.3% off shows no change
       inside a 256-cycle lock count, so locked can assert between slips.
     - serious
     - Loss of lock when the difference leaves +-1 of its value at lock, and locked falls with it.
     - Logic bench cases ``held_off_0p3``, ``held_off_2`` and ``held_off_5``. Met: lol after the first slip,
       and locked stays low after it, because without auto_restart the sequencer does not return to track
       until lol is cleared. The 0.3% case failed before that rule, relocking between slips. Met in the
       sign-off run of 10e533f. Until this revision the band was kept around the value at which the lock
       count began, not its value at lock; the detector's test in Icarus (``tests/test_lockdet.py``) now
       checks a slip inside the count followed by a crossing after lock, and fails on the earlier detector.

Review of the built specification
---------------------------------

The revision that met 36 of 38 rows (sign-off run of 4f68854) was reviewed from its netlists, benches, logic and
model, with a mode change and a tracker burst on the loop model, one operating point of the ring in power-down, and
the recorded crossing and doubled-wire runs. The findings and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - RV-9
     - In power-down the inverters at the twist fight their preset devices, so the ring settles in the
       common-mode latch pattern (n0, n2, n4, n6 at 3 to 15 mV and the others near 0.2 V at ss and 125 C, whole
       IP, 1.53 mA drawn) and the V-to-I still feeds vring.
     - serious
     - The two inverters that drive n0 and n4 go tri-state on pd and the other six carry equal always-on series
       devices, so the open loop settles with n0..n3 low and n4..n7 high. Nvin's source opens in power-down.
     - Plain deck with pd high at every corner and both temperature ends, with a project row on the preset
       state, and ``ring_start_mismatch``. Met: the second cut of the ring opens the loop in power-down,
       and the ring_preset deck reads the least high node at 1.0000 of vring or more and the greatest low
       node at 0.0018 of it or less at every corner and both ends (rows ``ring_preset_high`` and
       ``ring_preset_low``, ``signoff sim`` at 406400e, transistors). ``ring_start_mismatch``: see
       ``phase_spacing`` (ring notes, Power-down).
   * - RV-10
     - The cross-coupled pairs (1/16 to 1/24 of a stage) sit under the even loop's latch condition gx > 0.146 gm.
     - serious
     - Pairs above the condition with margin at ss 125 C and ff -40 C, a source for each stage pair, and stage
       devices enlarged from the power headroom.
     - Latch condition with its figures in the ring notes, ``phase_spacing`` with every seed placed. Met for
       the condition: the ring_latch deck reads gx/gm of 0.238 to 0.245 at every corner and both ends
       (row ``ring_latch_condition``, at least 0.146, ``signoff sim`` at 3594427, transistors). No source
       for each stage pair is drawn, because separate pair supplies turn a difference of the sources into
       a difference of stage delay (reasoned, not run; ring notes, Latch condition).
   * - RV-11
     - Each ring supply source is one device line, so one 15 mV draw moves the ring current by up to about 15%.
     - serious
     - Each large source drawn as at least 16 instances.
     - Spacing bench with every seed placed, trim range still spanning the drift. Drawn: the fixed source is
       20 instances, the V-to-I output 32 and the trim output 16 (ring notes, Design); the trim half-range
       reads 11.0 to 16.9 % at the six points (ring bench at 406400e); the spacing bench: see
       ``phase_spacing``.
   * - RV-12
     - Random jitter of 10.85 ps at tt comes 98% from current noise into vring (the trim DAC's regulator through
       its 20x mirror, and the pbias copy), and the regulator rings at ff -40 C with R and C at 1.2.
     - serious
     - Trim DAC of unit current cells behind a gate filter of at least 1 us with a start-up bypass, the pbias
       copy filtered the same way, a smaller V-to-I share and longer source devices.
     - ``random_jitter`` at every corner, ring rows at ff -40 C with R and C at 1.2 as project rows. Built as
       the quiet supply (ring notes): unit cells at l=200n on a gate behind 160 kOhm and 10 pF, the fixed
       source's gate from a local leg of nbias filtered the same way, a start-up timer that shorts both
       resistors for about 1 us, and the V-to-I's input at a fifth of its output in place of a smaller
       V-to-I share, because that share sets the loop bandwidth and the band overlap. The fixed source and
       the V-to-I output keep l=40n. The estimate reads 2.23, 2.44 and 2.19 ps at tt, ss and ff (hand runs of
       ``kobring/noise.py`` at d6828c4, noise notes), and the rows ``ring_band_overlap_fast_high_rc`` and
       ``trim_step_fast_high_rc`` hold the crossing (figures of the sign-off run in the README).
   * - RV-13
     - The ten-cycle check starts every node but n0, n4 and vctrl from the operating point of a ring that is not
       running, so a filtered gate settles during the check (it drifted through zero with 8 pF filters).
     - serious
     - Check and settling run start from the running ring's node voltages, and the bench fails when the free
       run drifts faster than 0.01% in 50 ns (judged over its last 25 ns since dbb6214).
     - Loop bench at every corner with the filtered supply. Met without the filter: the check and the
       settling run start from every node of the last time point of a free run at the preset, which must
       drift under 0.01% over its last 50 ns (0.0005 to 0.0029% at tt, ss and ff), and agreement reads 0.84
       to 2.21% (loop bench at 74911f0 and 41eaca1, transistors; model notes, Loop bench in the loop block
       notes). With the quiet supply's filters the loop bench at tt locked with the check on the running start, agreement
       1.48% (loop bench at feab111 by hand; every corner in the sign-off run, README), and the failure notes give
       the cause of the earlier drift (Filtered gates and the loop check).
   * - RV-14
     - A mode written while locked leaves the loop stuck in acquire with lock_seen set, so no timeout follows.
     - serious
     - A divsel change while start is set restarts through reset, and every entry to acquire clears lock_seen.
     - Logic-bench case of a mode change in lock. Met: a divsel change restarts through the reset step and each
       entry to acquire restarts the timeout count; the logic bench's three mode-change cases locked again with
       vctrl inside the window 3.612, 3.900 and 4.188 us after the write (99e13e3, ``signoff sim``, model with
       the logic in d_cosim), and the sequencer test in Icarus checks the restart and the timeout after a loss of
       lock (logic notes, Start-up).
   * - RV-15
     - ``tracking_step`` takes each step against the error just before it, so a burst of 37 steps that moved the
       phase by 79.5 ps read 7.5 ps.
     - serious
     - Steps less than 2 us apart are judged together, and the tracker waits for the loop's answer or steps in
       proportion.
     - Model ramp at every corner from both ends. Pending: the tracker waits 28 cycles after each step and the
       project row ``tracking_burst`` judges every burst of the six ramps a corner; it reads 25.49 ps at tt and
       52.60 and 46.19 ps at ss and ff from -40 C (model bench at 99e13e3, model), over 35 ps, listed in
       ``signoff/pending`` with three attempts (failure notes, Tracker bursts). tracking_step reads 9.30, 9.00
       and 11.40 ps.
   * - RV-16
     - The ramp starts only cold, and every band takes the reference band's drift.
     - moderate
     - A temperature scale for each band, and ramps from both ends with the band from the search.
     - Ramp rows from -40 and 125 C at every corner. Met: the fit gives bands 0, 8 and 15 their own scale at
       three temperatures and the model interpolates the others (band 15 at tt drifts 7.6% from -40 to 125 C,
       band 0 rises 1.4%); the model bench runs each mode from both ends with the band from the search, and a
       drift sized at the ring's own point steps the tracker 100 to 206 times in every ramp; thermal_ramp_lock
       reads 1 at every corner (99e13e3, ``signoff sim``, model; model notes, Readings).
   * - RV-17
     - ``model_agreement`` holds the settling run, not the loop model's own deck, against transistors.
     - moderate
     - The agreement comes from the loop model's deck with the corner's fit, against the transistor check.
     - ``model_agreement`` at every corner. Met: the loop model's own deck runs on the check's band, trim and
       step with the corner's fit (the committed one when its digest is current and it was made at the corner,
       else the fit bench in the run, which cost 5.7 CPU-minutes at tt on 2 cores); each response against its
       own settled error reads 14.26, 7.51 and 8.79% at tt, ss and ff (check and settling runs of 99e13e3,
       transistors, with the model run again by hand; loop block notes, Model agreement). Against the
       errors as they are it read 20.48% at tt (failure notes).
   * - RV-18
     - Four block rows miss inside the +-20% spread of R and C, and two at twice the wire load, none judged in CI.
     - serious
     - DIV2's tail follows 1/R, pump mirror headroom at ss, offset drivers set at both ends and loads, the PFD
       reset path widened, and each crossing held by a project row.
     - Crossing rows in CI, ``make crossings`` and ``make wires``. Met at the block benches: DIV2's tails
       mirror a local V/R leg and its hold pairs are twice as wide (336.7 mV at ss, 125 C, R at 0.8, 88426bb),
       the pump mirror has its headroom (-2.65% and 0.56% at ss with R and C at 0.8), the PFD's output stages
       and reset loop are widened (offset -1.84 to +1.68 ps at ff with R and C at 1.2 and at 0.3 fF, pulse 26.1
       to 39.3 ps at both loads, edca1c5), and project rows hold each crossing in CI. The loop cases take the
       pump current measured at each R end (b195275). ``make crossings`` (ring and bias_settle again on
       d31a8e5) meets every row at A to D. ``make wires`` on the circuits of 3893523 meets every row at 0.3 fF
       except the static offset at tt with R and C at 1.2 (+2.58 ps at -40 C), which is in the pending list
       with three attempts (wire notes).
   * - RV-19
     - The spacing bench loads each tap with 3 fF and measures 5 cycles after a short pd pulse with the bias on,
       and ``bias_settle`` loads the bias with the pump alone.
     - moderate
     - The IP's own loads, and the spacing run starts from full power-down and measures after 20 cycles or more.
     - Spacing and bias_settle rows. Met: the spacing bench loads taps 0 and 4 with DIV2 and its
       CML-to-CMOS stage and the others with tap loads, starts each seed from full power-down and
       measures 8 cycles after 20 (buffer notes, Phase spacing). ``bias_settle`` loads nbias and icp_ref
       with every block that takes them: the pump, DIV2 with its clocks held and the start-up timer as their
       own subcircuits, and copies of the ring's reference legs, the trim DAC's reference and sleep sense
       with its cells lumped, and the window comparators' inputs. pbias has no load outside the bias block.
       It read 5.46 to 33.13 ns over the corners at both ends (b195275, loop block notes).
   * - RV-20
     - The logic bench runs on committed fits that carry no mark of the netlists they came from, some cases
       cannot fail, and an erroring case exits 0.
     - moderate
     - Each fit carries a digest of its sources and the bench fails on a stale fit, the missing checks are added,
       and an error exits non-zero.
     - Logic bench. Met: each committed fit carries a SHA-256 digest of ``spice/*.sp`` and the fit bench's
       sources, and the bench fails every case on a stale fit with that reason, as does a unit test; the
       calibration, held-off, ss and override cases check timeout, lol's lower bound, lock and each override's
       effect on the loop; a case that errors fails and the bench exits 1; the free-running DIV2 lives in its
       case's deck. 22 cases, 0 failures at 99e13e3, and the tracker fault failed 2 of them in a copy (``signoff
       sim``, model with the logic in d_cosim).
   * - RV-21
     - A whole ``.ci/run`` of bc3d807 took 42.7 minutes and 254.5 CPU-minutes on 8 cores, and on 2 cores was
       still in its rows at CI's limit of 120 minutes (201 minutes and 391 CPU-minutes in all).
     - serious
     - Faults aimed at the shortest bench that shows them (DIV2 at 5.5 GHz in the ``div2_fast`` deck), the
       divider's scans ended 10% past the rows' limits, the loop bench's search started from each process's
       last preset, workers that follow the cores given, and each bench's limit set from its 2-core time.
     - A whole ``.ci/run`` restricted to 2 cores with its wall and CPU time. Met on this revision: 98.7
       minutes and 194.0 CPU-minutes on 2 cores with the machine otherwise idle (run of a4295aa, ``SIGNOFF
       OPEN``, faults 4 of 4), after the loop bench's free run went from 50 to 25 ns. Earlier: 60.1 minutes and 116.2
       CPU-minutes on 2 cores (run of eb158b3) against 110 and about 200, and 19.1 minutes and 110.4
       CPU-minutes on 8 cores (run of eb158b3), both ``SIGNOFF OPEN`` with the same figures as the sign-off
       run of f10da6a; earlier runs of 60c6109 on 2 cores (66.5 minutes, 129.7 CPU-minutes) and f10da6a on 8
       (23.7 minutes, 144.4). Bench by bench in the datasheet. The spacing bench of e6b083d, with its start
       from full power-down (RV-19), costs 64.7 CPU-minutes against 12.8, and its whole run took 37.0
       minutes and 227.4 CPU-minutes on 8 cores. The bench of c341555 took 55.8 CPU-minutes alone on three
       cores; it has not been run on 2 cores. The whole ``.ci/run`` of 2bb6230 (second cut, running loop
       start, spacing bench with merged copies) took 85.0 minutes and 166.9 CPU-minutes on 2 cores, faults
       included; the loop bench took 17.8 to 20.2 CPU-minutes a corner and the spacing bench 18.1.

The second cut of the ring was run on its benches before it landed. A whole ``.ci/run`` of ff360dc on a clean
clone restricted to 2 cores took 68.3 minutes and 132.4 CPU-minutes. The findings on that state and the runs
that cover them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - RV-22
     - The second cut raises the ring's gain by 29 to 40%, so ``bandwidth_high`` reads 22.12 MHz at ss and the
       ring could not land.
     - serious
     - Retune the pump unit current or the filter for a bandwidth near 10 MHz over every mode and corner, in
       the same landing as the ring.
     - ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` at every corner on the second cut's fits. Met: the
       filter resistor is 4 kOhm in place of 5 kOhm (a smaller pump unit raised the static offset to +2.75 ps
       at ff), and the model bench reads 6.02 to 17.00 MHz with peaking at most 1.02 dB (3d265e5, model).
   * - RV-23
     - Phase spacing on the second cut: worst 4.685 ps, sigma 1.42 ps, against 2.5 ps.
     - serious
     - Split the sigma by block, then size for a sigma under 0.75 ps.
     - ``phase_spacing`` at ss over 20 seeds, every seed placed; the split in the notes. Pending: the ring's
       devices alone give 0.73 ps and the buffers and taps alone 1.00 ps (buffer notes, Results), whose
       sensitive devices are already single-fin instances, so the buffer and tap inputs need about 2.4 times
       their fins, with the ring resized to keep band 15's margin.
   * - RV-24
     - The spacing bench costs 55.8 CPU-minutes on the first cut and 84.1 on the second, against 35.
     - moderate
     - Place each seed from a short start run and measure with the fewest runs.
     - Spacing bench under 35 CPU-minutes. Met: parallel copies of a device are run as one device at the mean
       of their offsets (checked against separate instances on four seeds, within 0.14 ps), 19.4 CPU-minutes
       for 20 seeds (buffer notes), 18.1 in the whole run of 2bb6230 on 2 cores.
   * - RV-25
     - The loop bench's running start did not finish at ss and ff, because the preset's operating point
       failed at some search points.
     - serious
     - Take the running state from the end of a free run of the transistor ring at the preset codes.
     - ``lock_every_corner`` and ``model_agreement`` at every corner from the running start. Met: the free run
       carries on from the preset's own run, the check loads every node of its last time point, and a kick
       whose operating point fails is rerun from the run beside it; locked 1 and agreement at most 2.21% at
       tt, ss and ff, 17.5 to 21.3 CPU-minutes a corner (74911f0 and 41eaca1, loop block notes).
   * - RV-26
     - With the second cut's flat drift the ramps step no trim and ``tracker_direction`` fails on the new tt
       fit.
     - moderate
     - Tracker cases that force a drift the tracker must answer.
     - Met in the logic bench: both tracker cases detune the ring over 1 us from a lock point solved from the
       fit, hold on the first and second cut's fits, and both fail under the tracker fault (810dddd, model).
       The failure was a loss of lock after a 10 ns detune step, not the flat drift. The model bench's ramps
       add a drift that follows the temperature and step trim 98 to 122 times, which found a loss of lock
       without a slip at ss (``thermal_ramp_lock`` pending).
