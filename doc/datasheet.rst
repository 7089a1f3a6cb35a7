kobring datasheet
=================

kobring is an integer-N charge-pump PLL on ASAP7 at 0.7 V. It multiplies a 250 MHz reference by 16, 18 or 20
and gives eight phases 45 degrees apart at 4.0, 4.5 or 5.0 GHz. The ring is four pseudo-differential stages on a
current-fed supply, with a 4-bit band bank and a 10-bit segmented trim DAC. The feedback path is a static
split-load CML divide-by-two, a CML-to-CMOS stage and a counter dividing by 8, 9 or 10.

This revision is a pre-layout design on transistors with its control logic in SystemVerilog (``rtl/``) and a
behavioural loop model in ngspice (``model/``, ``kobring/model.py``). The analog blocks' pins below are those of
``kobring_top``. In the IP they are driven by ``kobring_ctrl`` (see Control logic), and the benches on
transistors drive them directly.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Function
   * - ref
     - in
     - 250 MHz reference, full swing. The testbench feeds it through a kit BUFx2.
   * - pd
     - in
     - Power-down, active high. Turns off the bias and every current source and forces the ring's nodes to
       the differential start state.
   * - preset
     - in
     - Connects vctrl to vmid while high.
   * - cp_en
     - in
     - Enables the pump's up and down currents.
   * - icp[4:0]
     - in
     - Pump current as a count of 2.5 uA units: 16, 18 or 20.
   * - band[3:0]
     - in
     - Band code. Band 0 is the slowest (every band capacitor on).
   * - therm[30:0], bin[4:0]
     - in
     - Trim code trim[9:0]: its 5 MSBs as a thermometer (code k turns on therm0 to therm(k-1)), its 5 LSBs
       binary. Mid-code is 512.
   * - divsel[1:0]
     - in
     - Counter ratio: 00 divides by 8 (4.0 GHz), 01 by 9 (4.5 GHz), 10 by 10 (5.0 GHz).
   * - ph[7:0]
     - out
     - Eight phases, rising in the order ph0 to ph7, each driving 20 fF and one inverter of four INVx2.
   * - fb_clk
     - out
     - Divided ring clock, 250 MHz in lock.
   * - win_hi, win_lo
     - out
     - vctrl above 0.65 vdd and below 0.35 vdd.
   * - vctrl
     - analog
     - Control voltage, the loop filter's node.
   * - vdd, vss
     - supply
     - 0.7 V +-5%.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Output
     - Ratio
     - divsel
     - icp (units, current)
   * - 4.0 GHz
     - 4.0 GHz
     - 16
     - 00
     - 16, 40 uA
   * - 4.5 GHz
     - 4.5 GHz
     - 18
     - 01
     - 18, 45 uA
   * - 5.0 GHz
     - 5.0 GHz
     - 20
     - 10
     - 20, 50 uA

The pump current follows the ratio so that the loop gain is the same in every mode. The pump reference is a V/R
leg that forces 2/7 of vdd across a resistor of the filter's kind, so Icp times the filter resistor follows the
supply and carries no resistor spread.

Control logic
-------------

``kobring_ctrl`` runs on the 250 MHz reference. It drives every control pin of ``kobring_top`` (pd, preset,
cp_en, icp, band, the 31 thermometer and 5 binary trim lines and divsel) and reads fb_clk, win_hi and win_lo.
fb_clk is counted by a Gray counter in its own domain and passed through a two-flop synchroniser, and win_hi
and win_lo pass two-flop synchronisers. Its design notes are in ``doc/logic.rst``.

.. list-table:: Logic ports
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Dir
     - Function
   * - ref_clk, rst_n
     - in
     - 250 MHz reference. Reset asserted low at once, released through a synchroniser.
   * - fb_clk, win_hi, win_lo
     - in
     - From ``kobring_top``.
   * - reg_we, reg_addr[2:0], reg_wdata[15:0]
     - in
     - Register write on the ref_clk edge where reg_we is 1.
   * - pd, preset, cp_en, icp[4:0], band[3:0], trim_therm[30:0], trim_bin[4:0], divsel[1:0]
     - out
     - To ``kobring_top``.
   * - locked
     - out
     - In track with the lock detector locked.
   * - reg_rdata[31:0], status[31:0]
     - out
     - The register at reg_addr, and STATUS.

.. list-table:: Registers
   :header-rows: 1
   :widths: 8 10 57 25

   * - Address
     - Name
     - Fields
     - Reset
   * - 0
     - CTRL
     - mode[1:0] (0 for 4.0, 1 for 4.5, 2 for 5.0 GHz), start[2], auto_restart[3], track_en[4]
     - 5.0 GHz, start 1, auto_restart 0, track_en 1
   * - 1
     - PUMP
     - icp_code[4:0], override[5]. Without override icp is 16, 18 or 20 by mode.
     - 20, no override
   * - 2
     - BAND
     - band[3:0], override[4]. The override skips the search.
     - 0, no override
   * - 3
     - TRIM
     - trim[9:0], override[10]. With the override the tracker does not step.
     - 512, no override
   * - 4
     - TRACK
     - dwell[1:0] (8, 16, 32 or 64 reference cycles)
     - 16 cycles
   * - 5
     - STATUS
     - state[2:0], locked[3], lol[4], cal_fail[5], trim_limit[6], timeout[7], band[11:8], trim[21:12], last
       count[29:22]. Read only. lol is sticky and clears when 1 is written to bit 4 or at the reset step.
     - state 0, band 0, trim 512

Start-up
--------

A start runs at reset release with CTRL.start at 1, or when start is written from 0 to 1. The times are
those of the loop model at tt in the 5.0 GHz mode (logic bench, ``start_5g0``).

.. list-table::
   :header-rows: 1
   :widths: 12 53 35

   * - Step
     - Action
     - Time
   * - reset
     - pd and preset high, cp_en low, band 0, trim 512, the mode's divsel and icp
     - while rst_n is low or start is 0
   * - bias
     - pd low. The bias settles within 34 ns and the filter preset within 414 ns (pump bench).
     - 128 cycles (0.51 us)
   * - search
     - Climb from band 0, 4 cycles to settle and a count of fb_clk over W = 32 cycles a band. A band ends the
       climb only when its count reaches 32 and rises over the band below, and the rise is confirmed by a
       recount of both over 128 cycles (a flat count is a free-running divider). The nearer of the two to 128
       is kept. If band 15 stays below 32, trim rises in 32-code steps, and only at trim 1023 is cal_fail set.
     - 2.78 us to band 11
   * - acquire
     - preset low, pump on, lock detector armed
     - until locked
   * - lock
     - The running difference of reference cycles and fb_clk edges stays within +-1 for 256 cycles. Cold start
       to locked takes 4.33 us.
     - 256 cycles (1.02 us)
   * - track
     - When win_hi or win_lo has held for a dwell, trim steps by one code toward the window.
     - one code every 64 ns at most

Loss of lock is the difference leaving +-1 of its value at lock for two cycles, one or two cycle slips.
locked falls and STATUS.lol sets on the same edge. With auto_restart the search runs again. Without it the
logic stays in acquire and is not called locked again until lol is cleared. timeout sets when no lock is seen
1000 cycles after the search.

Results
-------

The results table with its limits and runs is in the README. Block figures are from transistor-level
schematic runs with estimated wire loads, and model figures from the loop model fitted to transistor decks at
the same corner. In short, from the sign-off run of commit a0c22ab (whose circuits are those of the run of 10e533f that the bench times below come from):

- The ring covers band 0 at the low window edge from 1.84 GHz (ss, -40 C) to 3.685 GHz (ff, -40 C) and band
  15 at the high edge from 5.975 GHz (ss, 125 C) upward, with at least 48.4% overlap of adjacent bands and a
  largest trim step of 0.031% (ring bench).
- The divider chain divides by two from below 2.0 GHz to above 10.0 GHz at every corner and both temperature
  ends, with at least 379 mV of swing, and below 3.5 GHz its output rate never exceeds 0.897 of its rate at
  3.9 GHz.
- The PFD and pump reach zero net charge within -1.62 to +1.74 ps of matched edges, Icp times R over vdd stays
  within 3.7% of its tt 25 C value, up/down mismatch within 2.2%, the PFD reset pulse between 26.0 and 39.2 ps,
  the bias settles within 34 ns of pd falling and the filter preset within 414 ns.
- The whole IP draws 2.20 mW at tt in the 5.0 GHz mode in lock (ten-cycle transistor check of the loop
  bench).
- The loop locks on transistors at tt, ss and ff in the specification's two-run form, and the settling run,
  on the loop model's oscillator and dividers, agrees with the transistor check within 7.8, 17.2 and 5.4% of
  the 20 ps step (sign-off run of a0c22ab).
- Model (model bench, fitted at each corner): closed-loop bandwidth 5.76 MHz (ff, 4.0 GHz mode, R and C at 0.8
  of nominal, Kvco at 125 C) to 15.26 MHz (ss, 5.0 GHz mode), peaking at most 0.88 dB, cold start to lock
  within 4.33, 4.76 and 3.47 us at tt, ss and ff in the worst mode, lock held through the -40 to 125 to -40 C
  ramp in every mode with the band half a step off centre, and no tracker step moving the output phase by
  more than 9.4 ps.
- Random jitter, estimated from transistor ``.noise`` at bias points over the ring's cycle, the ring's impulse
  sensitivity from charge kicks and the model's loop shaping, is 10.85 ps at tt, 9.82 ps at ss and 10.36 ps
  at ff (worst mode 4.0 GHz), over the specification's 5 ps. The kit's model cards carry no noise parameters,
  so BSIM-CMG's defaults apply. 97 to 99% of it is noise into the ring's supply node from the trim DAC's
  output gate and pbias (see ``doc/noise.rst`` and ``signoff/pending``). The reference spur is estimated at
  -117.3 dBc at worst (ss, 5.0 GHz mode).
- The logic bench passes all 17 cases, and no output of the logic is unknown after reset in Icarus.
- Phase spacing has no figure: under 15 mV of mismatch at ss, 4 of 20 seeds found no 5.0 GHz point and the
  other 16 reach 18.6 ps (see ``signoff/pending``).

.. image:: plots/phase_noise.png

Lock transients at tt, ss and ff (loop bench of the sign-off run of a0c22ab):

.. image:: plots/lock_transient_tt.png
.. image:: plots/lock_transient_ss.png
.. image:: plots/lock_transient_ff.png

Margins at twice the wire load
------------------------------

Nothing analog is drawn on ASAP7, so the wire load on every net is doubled from 0.15 to 0.3 fF in place of
extraction (``make wires`` at commit cbfc0da, transistors, each corner at its own temperature). The margin is
the distance from the limit as a share of it, worst over tt, ss and ff.

============================  =================  =================
Row                           Margin at 0.15 fF  Margin at 0.3 fF
============================  =================  =================
ring_low_end                  +5.5%              +5.4%
ring_high_end                 +19.5%             +17.4%
ring_band_overlap             +44.9%             +52.8%
trim_step                     +45.0%             +44.6%
divider_low_edge              +42.9%             +42.9%
divider_high_edge             +81.8%             +81.8%
divider_swing                 +152.7%            +152.1%
divider_no_false_count        +8.4%              +8.4%
pump_icp_r                    +48.3%             +48.3%
pump_mismatch                 +28.8%             +28.8%
pfd_reset_low                 +4.0%              +43.6%
pfd_reset_high                +2.0%              -28.7% (missed)
static_offset                 +30.4%             -11.2% (missed)
bias_settle                   +93.2%             +93.2%
preset_settle                 +17.2%             +17.2%
============================  =================  =================

The divider's four rows are held at 0.3 fF and 125 C on every corner in the sign-off. The PFD's reset pulse
(51.5 ps at ss) and the static offset (+2.78 ps at tt) miss at 0.3 fF and are open in ``signoff/pending``.
The crossings of the specification's ranges outside the sign-off corners are in ``doc/corners.rst``; three
of their misses are open there too (DIV2 at ss and 125 C with R at 0.9 or below, the pump current at ss with
R and C at 0.8, the static offset at ff with R and C at 1.2), and a fourth, the trim DAC's regulator ringing
at ff and -40 C with R and C at 1.2, had a cure that broke the loop bench's transistor check and was taken out.

Bench run times
---------------

Times of each bench in the sign-off run of commit 10e533f, eight commands at a time on eight cores. A run
uses one core, except the loop bench, whose check and settling run go side by side, the spacing bench, which
runs four seeds at a time, and the model bench, which runs three workers. CPU is that of ngspice and the
script together where the bench prints it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall minutes a run
     - CPU minutes a run
     - Limit (minutes)
   * - loop
     - 3
     - 45.5 (tt), 50.3 (ss), 57.0 (ff)
     - 49.5, 47.8, 60.5
     - 60
   * - model
     - 3
     - 15.4 (tt), 14.2 (ss), 12.9 (ff)
     - 16.3, 15.5, 15.4 (of which the fit 7.7 to 8.0)
     - 30 (25 in that run)
   * - spacing
     - 1 (ss, 20 seeds)
     - stopped after the seeds because 4 found no 5.0 GHz point
     - not printed
     - 30
   * - ring
     - 6 (3 corners, -40 and 125 C)
     - about 11 to 13 (10.6 to 12.9 CPU alone in the run of 9d853f2)
     - not printed
     - 25
   * - divider
     - 6
     - over 12 at ff and 125 C, where it was stopped
     - 7.2 to 8.4 alone (run of 9d853f2)
     - 20 (12 in that run)
   * - pump
     - 3 (both temperature ends inside each run)
     - about 6 to 7
     - 4.9 to 5.6 (hand runs)
     - 9
   * - logic
     - 1
     - 1.9
     - 1.5
     - 5
   * - reset
     - 1
     - under 0.1
     - under 0.1
     - 2

The rows of that run took 69 minutes of wall time, over the 60 minutes that the project aims at, and about
380 CPU-minutes (summed from the printed CPU times, with the ring, divider and spacing benches taken from the
run of 9d853f2), against the plan's 240. The model bench costs about 15 CPU-minutes a corner against the
plan's 6: the fit takes about 8 and the noise budget's transistor runs about 5. This is listed in
``signoff/pending``.

Limits of this revision
-----------------------

- The closed loop on transistors is judged by the specification's two-run form (ten reference cycles of the
  whole IP, and a settling run with the oscillator and divider behavioural), because 250 ns of the whole IP
  would take over two CPU-hours a corner. The settling run uses the loop model's oscillator and dividers,
  fitted to the preset runs of the same corner.
- Random jitter misses its limit by a factor of two (see Results).
- The loop model takes the temperature drift of one reference band for every band, which understates the
  drift of the top bands.
- The logic has not been through the OpenROAD flow yet.
- At 0.3 fF a net the PFD reset pulse and the static offset miss their project limits, and four crossings
  of the specification's ranges miss a block row (see Margins at twice the wire load).
