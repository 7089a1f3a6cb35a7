Design failures
===============

Each failure met while the blocks and benches were built, with its cause and the fix. Simulation figures are
from transistor-level schematic runs unless a note says otherwise.

Simulator and models
--------------------

Time step collapsing on logic edges
   Runs stopped with "timestep too small", the step falling to about 1e-23 s, on buffers, latches and
   comparators. A copy of the kit's model card with the gate-current model off (igcmod=0) did not stall, so the
   kink is in the gate-current equations. After a failed Newton attempt ngspice retries a smaller step from the
   failed iterate, which the OSDI model takes as it is, and every node goes to NaN. The kit's models stay as they
   are. Every transistor bench holds its largest step under the limit that was measured for it: 1.5 ps in the
   divider bench, 2 ps in the loop and buffer benches, 10 ps with reltol 1e-4 in the slow comparator decks.

Operating points held only by leakage
   The counter's stack nodes at -40 C and several bias and pump nodes in power-down have no DC path but
   leakage, and the operating point failed there, as it did for the whole IP. ``.options rshunt`` (1 GOhm in the
   loop bench, 10 GOhm in the divider bench) gives every node a DC path and moves no node by more than about
   1 uV over a run.

Kit cells in hand runs
   The kit's cell netlists use M devices, which the OSDI model refuses. sign-off renames them to N and drops W,
   and the hand-run netlist in ``kobring/ngspice.py`` now does the same, so a kit buffer is usable in both.

Hand runs could not merge the kit's cells
   ``make fits`` stopped with "a netlist with continuation lines cannot be merged", as did every hand run
   of a bench that merges parallel devices, because the hand-run netlist carries the kit buffer's
   netlist with its continuation lines (subcircuit headers, instance lines and layout coordinates).
   Sign-off's own netlist has none, so CI did not see it. The kit cells are now written with each
   continuation joined to its line, which leaves the circuit as it was.

Behavioural blocks
   The XSPICE flip-flops' set inputs were first tied high, which held every flip-flop set. The phase integrator
   of the behavioural ring had no DC path and made the operating point singular. The set inputs are now tied
   low, and the integrator's current is zero at the operating point with 1e15 ohm across it.

Ring
----

Common-mode latch
   A ring started with a partial initial condition sat with stages 1 and 3 high and 2 and 4 low, which the weak
   cross-coupled pairs cannot break. pd then pulled n0 to n3 low and n4 to n7 high, and we took that for a
   differential start. It was not one. The inverters at the twist (n0 from n3, n4 from n7) stayed in the loop
   and fought the preset devices, and the single-fin pull-up on n4 lost to the stage nmos. An operating point
   of the whole IP in power-down at ss and 125 C read n0, n2, n4 and n6 at 3 to 15 mV and the odd nodes at
   0.19 to 0.22 V, which is the latch pattern itself, with 1.53 mA drawn, and the V-to-I still fed vring
   (design review RV-9). The ring_preset deck of the second cut, run on this ring at ss and 125 C, read the
   least high node at 0.061 of vring and the greatest low node at 0.746 of it. The cure is to open the loop
   in power-down: the two twist inverters go tri-state, the other six carry equal series devices that are
   always on, and the V-to-I's input device loses its source, so the chains settle into n0 to n3 low and n4
   to n7 high. The second cut of the ring does this (least high node 1.0000 of vring or more, greatest low
   node 0.0018 or less, at every corner and both ends, ring_preset deck at 406400e), and its pairs hold gx
   at 0.24 of the stage's gm, over the 0.146 that the ring needs to leave the latch (ring notes).

Band bank not binary
   With one switch a bit, the fixed 0.15 fF wire load on each switch node made bit 3 worth about 11.6 LSB, and
   the band 7 to 8 step was 15%. Each bit is now 2^b identical 0.5 fF cells.

Too much band range
   The first bank put 7.5 fF on each node and band 0 at 1.6 GHz. The ring and bank were resized.

Trim DAC compression
   At the top codes the first DAC's follower ran out of amplifier output range. The output pmos source is
   driven directly now.

Ring too weak at ss
   The first ring used 0.16 mW, a tenth of its budget, and band 15 reached only 3.72 GHz at the top of the
   window at ss and 125 C. Its supply current was 26% below tt there and its frequency per unit current 25%
   lower, because the fixed loads of the buffers and taps (about 4.6 fF a node) dominate a ring that small.

Power-down current
   With the differential preset the first ring drew 377 uA in power-down, because two inverters fought the
   preset devices. Every source into vring is now cut first and the preset pull-ups are weak (1 fin at
   l=200n), which leaves 71 to 103 uA, mostly leakage of the wide lvt source mirrors.

Band 15 far too fast
   The redesigned ring at 1.2 mA with l=40n stages put band 15 at 12.6 GHz. The stages moved to l=80n.

V-to-I gain halved at the top of the window
   The mirror output of the V-to-I left saturation at vhi. A lower current density (24:240 fins) fixed it.
   The degenerated pair that came before it had its tails in triode at vlo (source node about 45 mV) and was
   replaced by one source-degenerated device.

Trim output on in power-down
   With nbias clamped, the trim regulator's output fell to 0.31 V and the DAC drew 530 uA. A sensor on nbias
   now pulls the regulator output to vdd in power-down.

Trim steps at the carries
   The R-2R ladder steered its legs between a sum node and a dump node held by two amplifiers. A leg's
   current depends on the difference of the two node voltages, and that sensitivity doubles at each bit down
   the ladder, so a few millivolts of offset made the carries 1.88 LSB. Binary-weighted branches that see only
   the sum node replaced the ladder. A single-stage regulator that could not rise above about 0.5 V bent the
   transfer curve (1.7 to 0.65 LSB steps), and lvt switches leaked enough at 125 C to make the bin4 carry
   1.7 LSB. A two-stage regulator and rvt switches at l=40n bring the largest step to 1.03 to 1.10 LSB.

Range too high at ff
   Band 0 at vlo read 4.02 GHz at ff and -40 C and 3.90 GHz at ff and 125 C, against 3.9 GHz, because the
   bias runs 33% high at ff and the bank takes -20% there. The fixed source went from 80 to 60 fins, which
   moves band 0 more than band 15 because the fixed source is a larger share of the current at vlo, and the
   band unit from 3.3 to 3.5 fF. Band 0 at vlo now reads 3.650 and 3.632 GHz (hand runs on transistors).

Singular tap replica
   kobring_tapload had drain, source and bulk of each device on one rail, which left the devices' internal
   nodes singular in every ring and loop run and broke the loop's first preset at ss. A channel tied to a rail
   through 10 kOhm was still singular. The replica is now an inverter (17 and 2 fins) whose gate charge is
   within 4% of a divider clock pin.

Tap replica output stalled the whole IP
   With the inverter replica the loaded ring and the whole IP stopped at a 2 ps step at ff and -40 C
   ("timestep too small" within 40 ps of the start, reported at the reference buffer's gate node) and at tt
   and -40 C. The replica's output carried only its wire load and switched in a few picoseconds. 1 fF on that
   output lets a 3 ns run of the whole IP at ff and -40 C finish at 2 ps and moves the gate charge by under
   0.3%.

Stale comments in the ring
   The fixed source's comment still gave 112 fins and 0.54 mA after it had been cut to 80 fins, and the
   cross-coupled pairs were called a quarter of the stage where they are a quarter of one instance. Both
   comments now match their devices.

Ring bench lost its rows to a power-down check
   The operating point with pd high failed at tt (both ends) and at ff and 125 C after the stepped transient
   had finished, and the bench stopped before it printed. The rows now print first, and the power-down
   current comes from its own 300 ns run from zero (uic). A 6 ns version of that run was unsettled at ff and
   -40 C, because leakage takes about 80 ns to charge the ring's nodes.

Ring gain read across start-up drift
   After pd falls, the ring's supply current drifts by about 10% over 2 ns, a frequency drop of 2.4% at ss and
   -40 C, which swamped the +0.6% of the 20 uA gain step and gave a negative gain. The gain is now read last,
   from off, on and off segments with 40 uA, with the drift interpolated out. The drift across the step is
   now -0.02 to +0.16%, against an effect of 0.9 to 2.4%.

Ring bench gates too short
   Gates of 0.45 ns held about one period of the middle bands at ss and 125 C. Each gate now holds 1.5 periods
   of a floor frequency for its band (1.8 GHz for band 0).

Ring bench stopped on a discarded segment
   In the sign-off run of 9d853f2 the ring bench stopped at ss and -40 C on the 0.6 ns segment after the
   step to vlo, which held two crossings of band 0 at 1.84 GHz. That segment is discarded, but its frequency
   was still taken. Such segments are no longer measured, and the point now prints its rows.

Divider chain
-------------

No hold at ss and 125 C
   The first latch (660 ohm loads, nfin=8 hold pair) did not hold even at tt. The next one left the tail with
   about 90 mV at ss and 125 C, carried about 175 uA, and its hold gain fell below 1 with the split load, so
   it did not divide at all. slvt pairs and switches with R1:R2 = 1200:300 ohm fixed it.

Unsplit against split load
   At a 1:1 split the divider still divided at tt with 123 mV, but at ss and 125 C the latch stopped holding.
   This is the hot-corner failure that the split load risks. The sweep chose 4:1.

CML-to-CMOS with no DC level
   The AC-coupled stage rested at mid-supply with its input still, and the counter's operating point then went
   to NaN. A 30 MOhm tie on one input and 10 MOhm ties on the flip-flop storage nodes give the chain a defined
   operating point.

Output stage too fast for the step
   A 6-fin output into a 2-fin inverter kicked its node past the rail within one step and triggered the step
   collapse. The output and its dummy are now 2 fins.

Edge search reported its limit after one check
   The edge search checked its limit first (2.0 or 10 GHz) and returned it when the divider divided there, so
   a band of missed divisions between 3.9 GHz and the limit would have gone unseen. Each side is now scanned
   from 3.9 GHz in steps of at most 0.25 GHz in one stepped run, and the bisection runs only between the last
   passing point and the first miss. Unit tests with holes at 2.6 to 2.8 and 6.0 to 6.2 GHz cover it.

Loop blocks
-----------

PFD at -40 C
   The first flip-flop's state node had no DC path when set with its clock low, so the operating point failed
   at -40 C, and at 125 C leakage could reset it within nanoseconds. The flip-flops were rebuilt with static
   keepers and a state node that is low when idle.

PFD reset pulse over its range
   Plain gates gave 26 to 44 ps from ff -40 C to ss 125 C, against 25 to 40 ps, because gate delay spreads by
   1.76 to 1.84 times across the corners. Part of the delay is now an RC (26 kOhm into the last reset inverter),
   which gives 26.1 to 39.4 ps.

V/R pump reference
   A mirror copy of the V/R current gave 5 to 17 mV of error and -11% in Icp*R at ss and 125 C, from the
   amplifier's output range and the copy's drain voltage. The resistor's own current now leaves at icp_ref, and
   a two-stage amplifier holds the error under 1 mV.

Pump mismatch
   Plain mirrors mismatched up and down by about 7% across the window. A replica amplifier on the down sinks
   brings it to 0.4 to 2.1%.

Slow preset from 0 V
   Through the ladder alone vmid took 475 ns at tt to settle within 2 mV. A half-supply divider switched onto
   vmid during the preset brings it to 152 to 363 ns.

Settling read from a short run
   The pump bench took the last sample of a run that ended 130 ns (bias) or 430 ns (preset) after the event
   as the final value, so a 120 ns tail would have read 406 ns instead of about 613 ns. The runs now last
   880 ns and the last 100 ns must move by less than 0.5 mV. The preset at ss reads 414 ns (363 ns before).

Long settling runs
   880 ns at a 10 ps step made the pump bench time out, and a 100 ps step stalled the preset deck where the
   comparator switches. Time points every 20 ps from 1 ns before the event to 30 ns after it, a 100 ps step on
   the tail and one retry at 10 ps after a stall keep the bench at about 5 CPU-minutes a corner.

Offset search that did not converge
   A false-position search with one end fixed did not converge on the static offset, and at ff, -40 C and
   0.35 vdd the charge barely changed between 2.16 and 2.57 ps of skew. The next skew now comes from a parabola
   kept out of the outer eighths of the bracket, and the search stops when the bracket is under 0.4 ps or the
   charge is worth under 0.2 ps.

Buffers
-------

Buffer mismatch
   The first buffer gave 3.2 to 3.9 ps of spacing error by itself. A sensitivity run showed that its
   single-instance driver pull-up moved the edge by 1.1 ps. The output is now taken from the fast node through
   one stage, and the sensitive devices are split into single-fin instances, which brought the edge sigma to
   0.53 ps at the cost of 1.16 fF of input capacitance a pin.

Tap duty
   The tap's input inverters tripped above the middle of the ring's swing and gave 44% duty. Weak 4-instance
   pull-ups brought it to 48%.

Spacing bench found no 5.0 GHz point
   The spacing bench started the ring from a uic preset of vring, which left the bias and V-to-I nodes at
   0 V, so vctrl moved nothing. Runs now start from the operating point with rshunt and a short pd pulse on
   the ring, vctrl is clipped to the window, and a run whose frequency drifts by more than 0.5% between the
   halves of its span is repeated with a longer lead or fails.

Ring under mismatch
   With 15 mV offsets on every device at ss and 125 C, some seeds pull the ring partly into the common-mode
   latch of its even loop (about 90 mV between the means of the odd and even nodes), and the phase spacings
   alternate by up to 18 ps. Offsets on the ring and band bank alone reproduce it, offsets on the buffers and
   taps alone do not. The cross-coupled pairs (a quarter of one stage instance) are too weak to hold the
   pairs complementary. Not fixed yet: stronger pairs or common-mode feedback on vring are the candidates.

Ring frequency under mismatch
   Mismatch moves the ring's frequency by -20% to +5% at ss and 125 C, because the fixed source, the V-to-I
   mirror, the trim output and the bias are single instances, and the frequency plan has no margin for it.
   One seed could not reach 5.0 GHz on any band. Not fixed yet: those sources must be split into instances.

Loop
----

Loop cost on transistors
   The whole IP has about 1300 devices, and at the 2 ps step it costs 40 ms or more of CPU a time point (four
   or more Newton iterations of about 8 us a device). The ten-cycle check (46 ns) took 26 minutes at tt in the
   sign-off run, so 250 ns on transistors would take over two hours a corner. The loop bench uses the
   specification's two-run form instead.

Newton iterations with band switches off
   At band 13 the whole IP (with the first band bank) needed about 20 Newton iterations a time point, against
   4.5 at band 10, and the loop bench cannot finish within its limit. The likely cause, not yet confirmed, is
   the switch nodes of the band capacitors that are off: they float on their capacitor and can cross below
   ground each cycle, so the switch's drain and source swap on every swing. Holding each off switch node at a
   fixed level is the fix to try next.

Settling run stalls at ff
   The settling run uses a 5 ps step, since nothing in it runs at the ring's rate. At ff it stopped with the
   time-step stall of the kit's gate-current model, and with the fitted feedback edge it stops at tt too. It is
   now run again at 2 ps after a stall, which costs about 10 CPU-minutes at tt.

Pump enabled on a stale PFD state
   In the first form of the check run, the pump was enabled before the first aligned pair of edges, while the
   PFD still held a down pulse from the divider's first irregular edge, and the phase error jumped by 100 ps.
   The pump is now enabled half a period after the first aligned pair.

Static phase offset of the PFD
   The first loop settled 8.6 ps off at tt. The pass gate that made upb and dnb switched about 3 ps ahead of
   the two inverters that made up and dn, so the up window was short and the down window long, and the pump's
   net charge was zero at +7.8 ps of input skew. A weak cross-coupled pair on up/upb and on dn/dnb now makes
   each pair cross at one instant, and the complement drivers are sized so that the pump's charge injection
   cancels at matched inputs. The settling run at tt now ends 0.04 ps off.

Check run started 38 ps off
   The reference's source edges were aligned to the free run's feedback edges, but the reference reaches the
   PFD through a kit buffer, 17.5 ps later at tt, so a 20 ps step started as 38 ps. The free runs now drive the
   reference with the pump off, the buffer's delay is measured there, and the source edges lead by it. At tt
   the check now starts 0.5 ps from the intended step.

Behavioural feedback edge slower than the counter's
   The settling run's feedback edge had a fixed tanh slope with a 15 ps rise from 20 to 80%, against 4 ps
   for the counter's own edge, and the edge shape alone moved the settled error by 2.6 ps. The slope is now
   fitted to the counter's rise time in the last preset run.

Loop bench over its time
   At tt the bench took 52 CPU-minutes in one process (three or four preset runs of 4 minutes, the check 28
   and the settling run 10). The check and the settling run need only the preset, so they now run side by
   side in their own folders, which takes about 12 minutes off the bench's wall time.

Control logic and loop model
----------------------------

Tracker case lost lock on the second cut
   The logic bench's tracker_direction stepped a detune in 10 ns, sized for vctrl at vdd/2 with a linear
   gain. With the second cut's tt fit (k1 146 %/V) the step was -20.7 %, the loop lost lock 0.10 us later,
   and the tracker, which steps only while locked, never stepped. The band is now overridden to the band
   that locks nearest vdd/2, the lock point is solved from the fit, and the detune is ramped in over 1 us,
   in either direction (logic bench at 810dddd, model).

Band search ended on a free-running divider
   A W = 32 count is read to within one count, because each end of the window is sampled through the
   synchroniser. In Icarus runs with ``fb_clk`` at 1.1 times the reference on every band, a flat count read one
   higher on band 4 than on band 3 and ended the climb there. The band that ends the climb and the band below
   are now recounted at W = 128 and the climb goes on unless the upper one counts at least 2 more. The logic
   bench's free-running divider case (2.2 GHz below 3.5 GHz) passes four free-running bands and keeps band 6.

Loss of lock without a slip
   In thermal ramps of the loop model the co-simulated logic set lol although no feedback edge slipped: the
   edge difference only moved between two values each time the phase error crossed zero (within 0.8 ps), and
   the detector read a third value for one sample. The detector now needs two cycles outside its band while
   locked, because a misread count is made good at the next sample while a slip stays. The ramps that failed
   (ss with the band half a step off, tt in the 4.0 GHz mode) hold lock. The cause was found later (Feedback
   edges lost in the co-simulation).

Loss of lock without a slip, on a slow crossing
   With the ring drift that the thermal ramp now adds, the ss ramp in the 5.0 GHz mode lost lock at
   105.956 us with no slip. The phase error crossed zero at about 0.3 ps a cycle after a burst of 48
   tracker steps, and lol followed 16 ns later (model bench at f941da0). The cause was found later (Feedback
   edges lost in the co-simulation).

Feedback edges lost in the co-simulation
   In the whole run of 0466344 the copy with the pump's unit mirror doubled ran the model bench at ff, and
   the cold start in the 4.5 GHz mode set lol 20 ns after lock with the feedback edge 0.10 ps after the
   reference edge and no slip, so the bench exited and bandwidth_high had no value. Two faults were found.
   The lock detector's band was kept around the value at which its count began, not its value at lock, so a
   slip inside the count left one count of the band used up. And d_cosim drops an input change that comes
   less than about a picosecond before another input's change: in a deck of two ``d_osc`` clocks sliding
   through each other by 3.2 fs a cycle into two toggle flops in d_cosim, 208 of 5001 edges of the leading
   clock were lost, each 7 to 669 fs ahead of the other clock's edge, with the model's delay parameter at
   1 ps, 0.1 ps or 1 fs (hand runs). With fb_clk tied to ref_clk the logic read counts of 0 with no 2 to make
   them good, and the difference moved by two with the phase error within 35 fs. The detector now clears its
   difference at lock, as the architecture has it, and the model deck brings fb_clk to the logic 1 ns late,
   away from the reference edges. The cold start and the ramps from 125 C in the 4.5 and 5.0 GHz modes of
   that copy's ff fit then held lock (hand runs of the model, logic rebuilt). The lock detector's test in
   Icarus (``tests/test_lockdet.py``) drives the counts directly, with a slip inside the count, the phase
   crossing the sampling edge after lock, a misread count and two slips, in both directions.

Locked again between slips
   With the ring held 0.3% off, a slip comes every 333 cycles, longer than the 256-cycle lock count, so the
   logic set locked again between slips. Without auto_restart the sequencer now stays in acquire until lol is
   cleared, and lol clears at the reset step.

Bandwidth spread counted twice
   The first loop-transfer cases took R and C at 0.8 and 1.2 of the corner's fit, whose R and C already carry
   the corner's 1.2 or 0.8, and moved R with the pump current fixed. The least bandwidth then read 4.6 to 4.9
   MHz. The cases now take R and C at 0.8, 1.0 and 1.2 of nominal, and the pump current follows 1/R because its
   reference is a V/R leg on a resistor of the filter's kind. The least bandwidth is 5.76 MHz (ff, 4.0 GHz mode).

Random jitter over its budget
   The noise budget gives 10.0 to 10.9 ps against 5 ps. 97 to 99% of it is noise current into the ring's
   supply node, and single-point ``.noise`` runs put most of it on the trim DAC's output gate (the regulator
   and its reference leg, mirrored 20 times into vring) and the rest on pbias. RC low-passes to vdd on the
   DAC's mirror gate and the ring's copy of pbias took the estimate to 4.50, 4.11 and 5.00 ps at tt, ss and
   ff with 4 pF and to 3.45, 3.26 and 3.78 ps with 8 pF. With the filters alone the ring was still 9.7% slow
   0.5 us after pd fell, when the band search counts it, and a timer-driven bypass of each filter resistor
   for the first 260 ns fixed that. The loop bench then failed at tt: its ten-cycle
   transistor check went from -19.5 to +4.1 ps, up to 1.35 times as fast as the settling run, crossed zero
   and failed its correction check (agreement 33.3%). The cause was not run down; the check starts in lock
   from the operating point while the filters' nodes move over hundreds of nanoseconds. The filters were
   taken out again. The quiet supply (ring notes) then replaced the regulator with unit cells on a filtered
   gate and put the loop bench's check on a running start (Filtered gates and the loop check, below).

Filtered gates and the loop check
   With 8 pF filters on the trim DAC's mirror gate and the pbias copy, the loop bench's ten-cycle check
   drifted from -19.5 to +4.1 ps and crossed zero. The check then started from ``.ic`` lines on n0, n4 and
   vctrl and took every other node from the operating point of a ring that was not running, so a node behind
   a microsecond filter began wherever that operating point left it and moved through the check (design
   review RV-13, found by reading the bench). The check and the settling run now start from every node of
   the last time point of a free run at the preset codes, filter nodes included, and the bench fails when
   that free run drifts faster than 0.01% over 50 ns (now judged over its last 25 ns, loop block notes,
   Running start). With the quiet supply's filters the filter
   nodes are also DC nodes of the bias alone, so the ring's state does not move them.

A noise bias point whose operating point ran away
   The noise budget read 51 to 53 ps at ff on the second cut, 99.9% of it from the supply, while tt read
   2.6 ps with the same noise current into vring at fifteen of its sixteen bias points. At the sixteenth
   (n0 and n4 crossing at 0.18 V) the operating point converged to a state with 1e18 A in a held node and a
   self-heating node at -93,000 K, and its noise was 1e-16 A^2/Hz, 14,000 times the others. It did so from
   scratch and from the previous point, with and without ``noopiter``, and a point 0.5 mV away converged
   normally. The noise deck now takes each point's operating point first and echoes the sum of the held
   currents. A point over 0.1 A is moved by 0.5, 1 and then 2 mV on every held node and run again, and the
   run fails if it still runs away. The moved points are printed.

Trim DAC sweep on the line inverters
   The unit-cell DAC's code lines drive switch inverters, and the ring bench's nested DC sweep across the
   1024 codes needed gmin stepping at nearly every point. It ran for over ten minutes at tt. A code line that
   flips in one step leaves Newton without the voltage limiting that the OSDI models lack, and it diverged on
   the inverters and the switches' internal nodes. A sweep in quarter codes still failed at 42 of 250 points.
   The ring bench now takes the all-off current and each line on alone as operating points of their own, sums
   them for every code, and checks the sum against three whole carries (31 to 32, 511 to 512 and 991 to 992)
   within 2% of the median step. At tt the sum holds each carry's step to 1.4 nA of a 1,096 nA step.

Filter capacitor on the bias block
   On its first drawing the fixed source's filter took pbias through 160 kOhm, and the start-up bypass then
   put the 10 pF on pbias. After power-down the bias block's 20 uA charged it, and pbias and the fixed
   source took 300 to 500 ns to settle (deck of the bias, the timer, the ring's sources and the DAC, tt). The
   fixed source now takes its gate from a local 40 uA leg of nbias, and the DAC's reference leg was raised
   from 10 to 40 uA for the same reason. Both filters then settle within 200 ns.

Preset turned over by the DAC in power-down
   The whole run of 25a9cf8 read ring_preset_high 0.001 and ring_preset_low 0.994 at ff and 125 C. After pd
   rose, the DAC's cells kept their filtered gate for tens of nanoseconds and fed about 0.7 mA into vring,
   which rose to 0.69 V and turned the ring's preset over. A 1024-fin pmos between the cells and iout now opens
   while nbias is clamped, and the deck met both rows at all six points by hand.

Leakage through the filter resistors
   Once the bypass opened, the ring's supply moved by -2.0% over 4 us at ff and 125 C. Leakage into the
   filtered gates flows through the 160 kOhm resistors. Most of it was the subthreshold current of the
   DAC's four-fin lvt pull-up on vg, with the pull-up of the fixed source's gate next. The DAC's pull-up now
   acts on the diode node, which holds vg at vdd in power-down through the bypass, and the fixed source's
   pull-up is rvt at l=40n. The move fell to -0.61% there. What is left is mainly gate leakage of the long
   unit cells, and the loop takes it up as a few millivolts of vctrl.

Tracker fault read as no value
   The whole run of 40267d7 applied the tracker fault to a copy and the logic bench printed its figures with
   two failed cases, but it then exited with 1, so the sign-off read "gave no value" and the fault was not
   caught. The bench now exits 0 whenever it has printed ``failures`` and ``cases`` and leaves them to the
   row's limit; it still exits 1 when its set-up (fits, the Verilator build) fails.

Settling run started with a lone reference edge
   When the settling run took the loop model's oscillator, the oscillator was first held until the preset's
   aligned feedback edge. At ss that edge comes 5.4 ns in, so the reference's first edge held UP for a whole
   period with the pump off, and the idle pump leaked about 0.4 mV onto vctrl. The ring then started 1.5 MHz
   off, and the settling run agreed with the check only within 23.9% of the step. The oscillator now starts a
   whole number of divided periods earlier, so the PFD sees pairs of edges from the first reference edge, and
   the agreement at ss is 17.1%.

Co-simulation vectors reversed
   ``d_cosim`` maps the first node of each list to the vector's most significant bit, so the first model runs
   drove ``reg_wdata[15]`` with the reference clock. Both lists are now written MSB first. vlnggen names its
   library after the first source ending in ``.v``, so with ``.sv`` sources it wrote a hidden ``.so``, which is
   renamed after the build.

Model decks lost the kit's models
   The model bench runs transistor decks (noise budget) and model decks side by side in one process, and each
   model run set ``SPICE_USERINIT_DIR`` in the process environment to its own folder, so a transistor deck
   started meanwhile read a ``.spiceinit`` without the BSIM-CMG model and failed. The folder is now passed to
   the one run that needs it.

Fit decks
   A ring deck started by a pd pulse drifted 3% over 3 ns, and trim codes stepped inside one transient moved the
   ring the wrong way while the DAC settled. Every ring deck of the fit bench now starts from the operating
   point, and the trim ends have static decks of their own. The loaded ring costs about seven times the bare
   one, so only the band run carries the loads, and the loads' effect on the other ratios was measured at tt
   (k1 and the trim steps about 2% low, the drift 0.6 points high).

Impulse sensitivity from one ring
   After its start the ring's phase wandered by about 10 ps, which buried the phase shifts of small charge
   kicks. The transient now holds the kicked ring and an untouched twin, and the shifts are read from the
   difference of their edges.

Ramp lead at the far end
   The first ramps from both ends (fits of 99e13e3) sized the lead before the ramp at the far end alone: the
   detune that, with the worst drift on top, would put vctrl 30 mV past the far window edge at the other
   temperature. At ff from 125 C in the 5.0 GHz mode it put vctrl at 0.217 V at 125 C, 33 mV under the window,
   before the ramp began, and the loop lost lock (hand run of the model's ramp, model). The ring's gain at ff
   is 1.04/V at 125 C and 1.55/V at -40 C, so the same detune moves vctrl half as far again at the hot end.
   The lead now stops 20 mV inside the far edge at the start temperature.

Ramps from 125 C that stopped at the window
   With the drift taken at vdd/2, the ramps from 125 C ended at about 0.25 V without trim steps, on the low
   window edge at ff and 13 mV inside it at tt (plan on the fits of 99e13e3, model), so they would hardly have
   stepped the tracker. At the low edge the cold ring's gain falls further below its hot gain than at vdd/2,
   and its own change from 125 to -40 C there was about 5 % less. The drift is now the ring's change at the
   vctrl where the lead leaves it, and every ramp plan ends 30 mV past its far edge.

Tracker bursts (open)
   A tracker that stepped once a dwell took bursts of up to 37 steps that moved the phase 79.5 ps (design
   review RV-15). Three waits after each step were run in the 18 ramps (three corners, three modes, both
   ends; hand runs of the model's ramps on the fits of 99e13e3, model with the logic in d_cosim):

   * 40 cycles, run at ff from 125 C in the 5.0 GHz mode only: lock was lost at 43.5 us after eight steps
     with the phase error within +-5 ps and no feedback edge slipped, as in Loss of lock without a slip, on a
     slow crossing, and the tracker then stopped; that loss was the co-simulation's (Feedback edges lost in
     the co-simulation), and the 40-cycle wait was not run again;
   * 28 cycles: all 18 ramps locked with 100 to 206 steps each, the largest step 11.4 ps, and bursts of 11.7
     to 25.5 ps at tt and from 125 C, but 37.0 to 52.6 ps from -40 C at ss and ff (worst ss, 4.0 GHz mode);
   * 44 cycles: vctrl left the window for 15.8 to 90 us in every ff ramp, and the tt bursts from -40 C grew to
     37.6 to 46.3 ps, while ss fell to 20.5 to 25.2 ps.

   Under a steady drift the steps come less than 2 us apart for most of a leg, so a burst spans tens of steps.
   Before the first step the loop holds a static phase error under the drift (+11 to +14 ps at ss from -40 C,
   the ramp from the fastest drift of the fit). The tracker, at 1.7 to 3.0 times the drift, then runs ahead,
   and the error turns to about -15 ps, so the burst's excursion adds both and the steps' own transients. A
   wait long enough for vctrl's R C1 tail cuts the tracker's rate under the worst drift, and the rate cannot sit
   in 1.5 to 2 times the drift at every corner with one wait (logic notes, Drift tracker). The 28-cycle wait is
   kept, because it is the only one that held every ramp. A tracker that sizes its rate from the drift it sees
   is not made, and tracking_burst stays in the pending list.

Model agreement on the errors as they are
   The first form of the model's agreement compared the loop model's errors after the step with the check's as
   they were, and read 20.48% at tt against 20% (4.63 and 14.05% at ss and ff; ``signoff sim`` of the loop
   bench at 99e13e3). The check starts 0.755 ps late, from the free run's alignment, and the transistor loop
   settles at +2.14 ps (settling run), while the model starts at its own lock and settles at +0.90 ps: both
   are static errors, of the start and of the PFD, pump and edge paths, and the differences grew to 4.1 ps by
   the tenth cycle as the check moved toward its own. Each response is now taken against its own settled
   error, the model's from 250 ns of its own deck, which read 14.26, 7.51 and 8.79% on the same runs. The
   first form is still printed, as ``agreement_raw_pct``. Why the transistor loop settles 1.2 ps from the
   model at tt, beyond the fit's static offset of -0.37 ps at vdd/2, was not run down.

Corners and wire loads
----------------------

Trim DAC regulator rang at ff with high R and C
   At ff and -40 C with R and C at 1.2 of nominal the ring bench read a band overlap of -3.6% and gave no trim
   step. The trim DAC's regulator rang with a period of about 6 ns: its sum node swung 0.14 to 0.33 V and the
   ring current 0.9 to 1.85 mA, so the bands and the gain step were read at random points of the swing. A
   deck of the DAC alone showed it, and doubling the Miller capacitor did not help, which pointed at the
   capacitor's zero. A 10 kOhm resistor (scaled with R) in series with the 300 fF damped it at every point
   checked, and the overlap there became 61.7%. With it, though, the loop bench's ten-cycle transistor check
   at tt drifted from -20.5 to +2.1 ps, still rising at its end, and failed its correction check, the same
   symptom as the supply filters. The preset reads the ring's frequency 2 to 6 ns after the operating point,
   and a regulator that settles more slowly from there leaves the ring elsewhere during the check. The
   resistor was taken out again. The quiet supply removed the regulator, and the ring's rows are now held at
   this crossing in CI (rows ring_band_overlap_fast_high_rc and trim_step_fast_high_rc).

DIV2 stopped at low R on slow devices
   At ss and 125 C with R at 0.9 of nominal or below, DIV2 did not divide (divider bench at ss with R and C
   at 0.8, 3819d2a: 0 mV and no fb_clk edge; R at 1.0 gave 248.6 mV). Its latch loads carry the resistor
   spread while its tails were mirrored from nbias, which has none, so the swing and the hold gain fell
   together with R. The sign-off corners pair ss with R at 1.2, which hid it. The tails now mirror a local
   leg of (vdd - Vgs)/Rref, with Rref of the loads' kind, switched on by nbias and clamped off in power-down.
   At 0.665 V its drains have little headroom, so the tail current rises only 19% from R at 1.2 to 0.8, and
   the hold pairs were widened from 20 to 40 fins a side to carry the rest. The crossing reads 336.7 mV with
   both edges at the scan ends (88426bb), and the four divider_*_slow_low_r rows hold it in CI. Without the
   clamp the leg's open switch leaked and DIV2 drew 3 to 6 uA in power-down at 125 C.

Pump current short at ss with low R and C
   At ss and 125 C with R and C at 0.8, Icp times R over vdd was 15.0% under its tt value and the mismatch
   3.84% (3819d2a). The V/R reference held within 1 mV, but the mirror ran at 1.5 times the ss current on
   0.665 V with one fin a unit, and its diode sat at a higher drain voltage than the sources, so it gave 80%
   of its ratio. The units are now two-fin instances, the diode's drain goes through copies of an enable and
   a steering switch, the replica is five units, and Rref is 20 kOhm to hold the tt current (50.06 uA). The
   crossing reads -2.65% and 0.56% (edca1c5), and rows pump_icp_r_slow_low_rc and pump_mismatch_slow_low_rc
   hold it in CI.

Static offset at ff with high R and C
   With R and C at 1.2 at ff, the offset reached +3.61 ps (-40 C) and -2.94 ps (125 C). With the pump's
   headroom mended it tracked vctrl instead, from +4.19 to -3.92 ps, because two-fin PFD output stages drove
   the steering gates slowly and the switches' turn-on moved with vctrl. Steering switches of 16 fins spread
   it to -7.56 to +8.60 ps. The output stages are now 12 fins and the up switches slvt, with the steering kept
   at 8 fins. The crossing reads +1.46 and -1.58 ps (edca1c5, row static_offset_fast_high_rc).

PFD reset pulse and static offset at twice the wire load
   At 0.3 fF a net the reset pulse grew by 23 to 31% and read 51.5 ps at ss, against at most 40 ps, and the
   static offset read +2.78 ps at tt (cbfc0da). Every node of the reset loop was driven by one to four fins,
   and Rrd times the wire load on its node added about 4 ps. The reset loop is widened (24-fin rstb
   inverter, reset devices of 8 and 12 fins) and Rrd is 7.2 kOhm. At 0.15 and 0.3 fF the pulse spans 26.1
   to 39.3 ps and the offset -1.84 to +1.68 ps (edca1c5, rows pfd_reset_low_wires, pfd_reset_high_wires and
   static_offset_wires). The pulse keeps 0.7 ps of margin at ss, 125 C and 0.3 fF.

Static offset at tt with high R and C and twice the wire load
   ``make wires`` on the circuits of 3893523 ran the pump bench at each corner with the project rows' own R
   and C, and at tt with R and C at 1.2 and 0.3 fF the offset read +2.58 ps at -40 C and ``vctrl`` at 0.35
   of vdd, against +-2.5 ps (at ff with the same R, C and load it reads +2.23 to -2.13 ps). The offset spans
   about 4.4 to 4.9 ps over vctrl, temperature, R and C and load, so centring it leaves almost no margin.
   Three drives of the ut inverter were run at tt and ff with R and C at 0.8, 1 and 1.2 and 0.3 fF (pump
   bench, b490a4c with one device changed). A 4-fin pull-up moved every point by about +2 ps (+4.61 ps at
   ff). A 7-fin pull-down met tt (+1.98 ps) and missed at ff with R and C at 1.2 (+2.71 ps). An 8-fin
   pull-down met the six points by 0.01 to 0.07 ps (+2.43 and -2.49 ps at ff with R and C at 1.2), which
   is no margin, so it was not taken. The cure is a smaller spread over vctrl, from a reset pulse that
   does not follow R or from steering switches whose turn-on does not move with vctrl. Not made yet; the
   point stands in the pending list.

PFD reset pulse read long by the pump bench
   When the pulse moved into a plain deck (``benches/pfd_reset.sp``, its figure from ``.meas`` from the later
   rise of up and dn to the earlier fall), it read 0.1 to 0.18 ps shorter than the pump bench had (33.32
   against 33.49 ps at tt and 125 C). The pump bench moved each end of the sampled overlap to the nearest
   crossing of either signal, and when up and dn cross within one time step it could take the wrong one.
   It now takes the later rising and the earlier falling crossing, which the deck's figure and a test with
   both signals crossing inside one step agree on.

Loop check's operating point at ff with block supply sources
   The loop bench's ten-cycle check was given a 0 V source in each block group's supply, to read power by
   block, and its whole-IP decks were moved onto merged cells to save time. At tt it ran as before, but at ff
   the check's operating point failed: gmin stepping and source stepping both gave up. The operating point
   there is marginal even on the plain netlist (gmin stepping already fails in the sign-off run of a0c22ab,
   and source stepping completes), and with the sources and the merged cells together it no longer
   converged, while with either change alone it did. The sources are now added only with ``--power``, for a
   hand run at tt, and the sign-off runs the check without them.

Phase spacing under mismatch (open)
   At ss with 15 mV offsets the spacings alternate between adjacent phases, up to 18.6 ps off, because
   cross-coupled pairs of 1/16 of a stage cannot keep n(k) and n(k+4) complementary. Pairs at 1/4 of a
   stage cured the alternation but cost 18% of frequency, put band 15 under the high window edge and
   stopped the ring for a whole band segment at vlo. Pairs at 1/8 cost 7%, but seeds still latched in
   common mode after the pd pulse, also with the pulse held to 0.3 ns, and two seeds ran at 0.78 to 0.80
   of nominal, which points at the single-instance sources. The ring is unchanged (ring notes, Phase
   spacing attempts).

Split ring stalled the preset deck
   Stage and series devices split into 32 instances of the same fins took the spacing bench's standard
   deviation from 1.387 to 1.134 ps, but the ring_preset deck, which runs the cells as drawn without
   merging, then stopped at ff and -40 C on its first time steps ("timestep too small" at 40 to 64 fs, at
   the bias's pd source). The cause was not found. The split lowers only the modelled offset of the same
   silicon, so it was taken out, and the tap's split with it (buffer notes, Results).

Spacing runs lost their last cycle of phase outputs
   In the sign-off run of e6b083d seeds 4 and 20 were not placed with "7 cycles hold the eight phases in
   order, not 8", and the band search on the second cut stopped on the same line. The phases were in
   order. A run records 10 target periods after its lead, and the phase outputs lag ``n0 - n4`` by the
   buffer delay, so a ring about 8% or more under 5.0 GHz closes its eighth cycle of phase outputs after
   the record ends (4.32 GHz: the cycle closed 6 ps past the end). Such a run now gives its frequency
   alone, as a run with too few cycles of ``n0 - n4`` already did, and a run within the tolerance of 5.0
   GHz still fails without its spacings.

Second cut of the ring lost with its branch
   The second cut was first drawn and run on branches (ring rows, spacing, loop and model) that were never
   merged, because bandwidth_high missed on it (below). Only main is kept, so its netlist was lost and
   only the ring notes' description of it and the figures of its runs were left. It was drawn again from
   those notes, and its ring bench, preset and latch figures came back within 0.5 % (ring notes, Second
   cut, first drawing). A part now goes to main as soon as it works.

Loop bandwidth over its limit with the second cut
   The second cut's stages at l=40n run faster for the same current, so its fits raise the ring's gain by
   29 to 40 % (k1 166 %/V at ss and 25 C against 120) and bandwidth_high read 22.07 MHz at ss against at
   most 20 (model bench on the second cut with the first loop, 4fb180c). A pump unit of a fifth of the
   V/R current in place of a quarter set the bandwidth right but raised the static offset to +2.75 ps at
   ff, because the switches inject the same charge into a smaller current. The filter resistor was cut
   from 5 to 4 kOhm in its place, which leaves the pump as it was: bandwidth 6.02 to 17.00 MHz over every
   mode, corner and the passive spread, peaking at most 1.02 dB (model bench at 3d265e5, model).

Fit stopped on a ring that does not drift
   The fit bench checked that the ring's frequency falls as it warms, to catch swapped temperature runs.
   The second cut barely drifts at fixed codes (scale 1.0002, 1.0 and 1.0079 at ss), so the fit stopped
   and the model bench lost every row. The fit now reads each ring run's temperature from its own ngspice
   log, which still catches swapped runs.

Model bench voided by a ramp with no tracker step
   With the flat drift the ramps never stepped the trim, and the model bench exited on the missing
   tracking step, so every model row lost its figure. It now prints that tracking_step has no value, which
   fails that row alone.

Open V-to-I source in power-down
   With Nvsw open in power-down, Nvin's source and Rvdeg were held by leakage alone. In the whole
   ``.ci/run`` of 2bb6230 on two cores the operating point then failed at node vctrl in ring_start and
   ring_preset at tt and -40 C and in seed 11's start from full power-down at ss, so those rows had no
   value, although the same decks had passed at 406400e with a 5 kOhm vctrl source. A one-fin pmos (Nvsx)
   now holds the open source at vdd in power-down, and it is off in normal operation. The three failing
   runs then passed (2e8c65b).

Ring operating point at tt and -40 C
   The ring bench's operating point, with pd low and the ring at its common level, failed on every
   homotopy at tt and -40 C on the second cut ("trouble with node vring"). A nodeset of 0.65 vdd on vring
   lets it converge, and the latch deck takes the same nodeset.

Ring operating point behind the DAC's output switch
   CI's run of a5236b4 failed: the ring bench's operating point at tt and -40 C failed again on every
   homotopy, with "trouble with node vring" in the transient operating point. The trim DAC's output switch,
   added to mend the preset at ff and 125 C, puts the DAC's sum node behind 1024 fins that the nodeset on
   vring did not reach. A nodeset of 0.65 vdd on the sum node as well converged at once by hand, and the ring
   bench at tt and -40 C then met every row (b9e24ad). The latch deck takes the same nodeset.

Whole IP's operating point with the widened PFD
   A whole run of the widened PFD and the pump with its headroom (975c064, cores 2 and 3) stopped in the loop
   bench at ss: both kicked preset runs failed their operating point on every homotopy ("trouble with node
   xrefbuf.n_m0_g"). Swapping one block back at a time in the same deck found the PFD: with the old PFD the
   point converged on gmin stepping, and with the old pump or bias it needed source stepping. The PFD's
   keepers and cross-coupled outputs give the operating point several states. The kicked start now also
   holds the PFD's flip-flops and outputs at rest (both low), and the same deck then converged on gmin
   stepping at once. gminsteps, srcsteps and itl1 did not help.

DAC table's carry check failed on one operating point
   In the whole run of 013ee76 (six cores) the ring bench gave no trim step at ff and 125 C: the step from code
   511 to 512 was 42.66 nA off the sum of its lines, against 31 nA allowed (2% of the median step). Every
   line's current matched the run of b9e24ad within 0.1 nA except one thermometer line, 39.55 nA high. The
   operating points ran at the default reltol of 1e-3, which lets a 249 uA current settle some tenths of a
   microampere off. At reltol 1e-5 the same deck matched b9e24ad within 0.03 nA on every line and passed,
   but one operating point at ff and -40 C then failed on every homotopy. At reltol 1e-4 the DAC decks of
   all nine ring-bench points (the six sign-off points and the R and C x1.2 points at -40 C) converged and
   passed the check, run by hand from the ring bench's own decks.

bias_settle deck stalled at ff and -40 C with high R and C
   With every load on the bias, the bias_settle deck stopped at ff and -40 C with R and C at 1.2 with "timestep
   too small" at node xbias.pdb, 30 ps after pd fell (make crossings at 975c064). Trap still collapsed the
   step there under the 10 ps grid. With gear the same deck settled in 5.34 ns.

Loop free run drifted at ss
   The loop bench's free run before the check first held the reference low. DN then stayed asserted after
   the first feedback edge, and the disabled pump leaked through it at 125 C: vctrl fell 0.6 mV in 60 ns and
   the run drifted 0.027% over 50 ns (ss at a513a3d). The free run's reference now meets the feedback edges
   carried on from the run before, and the run stops with the PFD at rest (drift -0.0029% at 41eaca1). The
   preset kick's operating point also failed at band 11 and 0.3279 V at tt and band 14 and 0.3255 V at ss
   (hand runs), and such a run is now rerun from the run beside it.

Loop settling run stalled at its 5 ps step
   In the loop bench at a43963c (tt, two cores) the settling run stalled at 79.6 ns with "timestep too
   small" at its 5 ps step, and the whole 250 ns was run again at 2 ps, about 130,000 points and 5
   CPU-minutes. The PFD and pump switch within a few picoseconds of each reference edge, and a fixed 5 ps
   step spans those edges. The run now places breakpoints every 4 ps around each reference edge and lets the
   step grow to 50 ps between them (trap), with a plain 2 ps run only after a stall. It took about 33,000
   points and 2 CPU-minutes, and the settled error moved by 0.15 ps at ss (loop notes).

Preset of the behavioural loop stalled
   ``benches/loop.py --model`` (cfb7a0e) stopped in its preset search: the behavioural deck stalled at 4 and
   3 ps at band 11 and 0.3896 V, on ph0 and vlane, while a point 7 uV away ran at 4 ps. The preset runs now
   fall back to a third step of 1 ps. ``make model-loop`` has not been run to the end since.

Unit tests of a hand run lost their folders
   The first hand run of ``.ci/run`` on a clean clone at 5940b11 failed 19 unit tests with missing working
   folders. A second pytest session, started by hand alongside, removed the older session's temporary
   folders, which pytest keeps only for its last three sessions. The run was repeated alone and passed;
   CI runs one session, so nothing was changed.

Merged cells read part written
   CI's run of 768ea8f failed its faults: in the pump-mirror fault's copy, the fit bench's loaded band deck at
   tt stopped with an ngspice Error, so bandwidth_high gave no value. Every run of the bench wrote the merged
   cells file in place, and the fit bench runs three decks at once on threads, so one ngspice could read the
   file while another thread had truncated it. The file is now left alone when it already holds the same
   text, and is otherwise written beside itself and renamed over the old one (``kobring.ngspice.shared_file``);
   a unit test reads the file while another thread rewrites it. The same reads against an in-place write, run
   as a separate script, saw the file part written.
   The Error line itself was not seen here, since the CI machine's log is not kept.

Bench limits at the edge of a shared machine's runs
   CI's run of c22c7a9 failed ``flow_hold``, and so could not judge the flow fault, after 81 minutes, where
   the run of 1ffd1f8 had passed in 36; the part of CI's log that is kept does not give the row's failure.
   The flow bench gave 22.09 ps of hold slack here, alone on two cores (9.5 wall minutes) and in the whole
   run of 89c6dae on eight cores (24.8 wall minutes), so the same figure at 2 and 4 threads. Its limit was
   25 minutes: each bench's limit had been set from runs on two cores with nothing else on the machine,
   while on more cores every bench shares them with the others' workers and the flow's threads. In the run
   of 89c6dae the flow, divider, pump and ring preset benches used 0.99, 0.90, 0.98 and 0.98 of their limits,
   and the loop bench's check 23.2 of its run's 45. Each limit is now about three times the bench's longest
   run there (flow 75 minutes, which stops the flow itself at 70, loop and spacing 100, divider 25, ring and
   ring preset 30, pump 15, ring start and bias settle 10), and the loop's free run and check stop at 75.
