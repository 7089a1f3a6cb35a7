kobring datasheet
=================

kobring is an integer-N charge-pump PLL on ASAP7 at 0.7 V. It multiplies a 250 MHz reference by 16, 18 or 20
and gives eight phases 45 degrees apart at 4.0, 4.5 or 5.0 GHz. The ring is four pseudo-differential stages on a
current-fed supply, with a 4-bit band bank and a 10-bit segmented trim DAC. The feedback path is a static
split-load CML divide-by-two, a CML-to-CMOS stage and a counter dividing by 8, 9 or 10.

This revision is a pre-layout design on transistors. The control logic (start-up sequencer, band search, lock
detector, drift tracker and registers) and the behavioural loop model are not built yet, so the band, trim, mode
and pump codes are pins of ``kobring_top`` driven by the testbench.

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

Start-up
--------

Until the control logic exists, a start-up is driven from the pins in this order:

1. pd and preset high, cp_en low, band 0, trim 512, the mode's divsel and icp.
2. pd low. The bias settles within 34 ns (pump bench, every corner), and the ring starts from its
   differential state within 0.3 ns (ring bench by hand at tt 25 C and ss 125 C).
3. The band is chosen so that the target lies inside the control window, with preset still high.
4. preset low and cp_en high. The loop's lock time on transistors is not measured yet. With every block
   behavioural (``make model-loop``) a 20 ps reference step settles to within 1 ps in about 60 ns.

Results
-------

The results table with its limits and runs is in the README. Every figure there is from transistor-level
schematic runs with estimated wire loads. In short, from the sign-off run of this revision's circuits:

- The divider chain divides by two from below 2.0 GHz to above 10.0 GHz at every corner and both temperature
  ends, with at least 379 mV of swing, and below 3.5 GHz its output rate never exceeds 0.897 of its rate at 3.9 GHz.
- Icp times R over vdd stays within 3.7% of its tt 25 C value, up/down mismatch within 2.2%, the PFD reset
  pulse between 26.1 and 39.4 ps, the bias settles within 34 ns of pd falling and the filter preset within
  363 ns.
- The whole IP draws 2.16 mW at tt in the 5.0 GHz mode in lock (ten-cycle transistor check of the loop bench).
- At tt the loop's transistor check counts right and corrects a 20 ps step with the right sign, and the
  settling run agrees with it within 6.7% of the step, but settles to a static 8.6 ps at the PFD's pins.
- The ring and phase-spacing rows were not measured in that run (see ``signoff/pending``).

Bench run times
---------------

Wall time of each bench run in the sign-off run of commit 9b4b419, eight runs at a time on eight cores, one
core a run. A run that stopped early is marked.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
   * - divider
     - 6 (3 corners, -40 and 125 C)
     - 4.3 to 6.3
   * - pump
     - 3 (both temperature ends inside each run)
     - 4.1 to 4.5
   * - ring
     - 6
     - 1.9 to 16.4, every run stopped early
   * - spacing
     - 1 (ss, 20 seeds planned)
     - 7.1, stopped at the band search
   * - loop
     - 3
     - 42.8 at tt; at ff six preset runs and the check took about 50, then the settling run stalled; at ss the first preset run's operating point failed

Limits of this revision
-----------------------

- The closed loop on transistors is judged by the specification's two-run form (ten reference cycles of the
  whole IP, and a settling run with the oscillator and divider behavioural), because 250 ns of the whole IP
  would take about 90 CPU-minutes a corner.
- Random jitter, bandwidth, peaking, cold start and the thermal ramp need the loop model and the logic, which
  are not built yet.
