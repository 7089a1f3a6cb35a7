kobring datasheet
=================

kobring is an integer-N charge-pump PLL for the receive lanes of a network-switch chip. It multiplies a 250 MHz
reference by 16, 18 or 20 and gives eight phases 45 degrees apart at 4.0, 4.5 or 5.0 GHz to a cluster of four
lanes. It is built on the ASAP7 predictive FinFET kit at 0.7 V +-5%, from -40 to 125 C. The ring is four
pseudo-differential stages on a current-fed supply, with a 4-bit capacitor band bank and a 10-bit segmented
trim DAC of unit current cells. Its cross-coupled pairs hold it out of the even loop's common-mode latch, and
in power-down it rests in a differential state. Every source into the ring's supply takes its gate from a DC
node behind a 1.6 us RC filter, which a start-up timer shorts for about 1 us after pd falls. The feedback path is a static split-load CML divide-by-two, a CML-to-CMOS stage and a counter
dividing by 8, 9 or 10. A control block on the reference clock powers the PLL up, finds the band, detects lock
and loss of lock, and steps the trim as the die heats.

This revision is a pre-layout design. The analog blocks are hand-written SPICE subcircuits on transistors
(``spice/``), the control logic is SystemVerilog (``rtl/``) taken through the kit's stock OpenROAD flow, and the
behavioural loop model is an ngspice deck (``kobring/model.py``, ``model/``). Nothing analog is drawn on this
kit, so the layout's wiring is stood in for by a load on every net (0.15 fF, doubled to 0.3 fF for the margins).

Block diagram
-------------

::

   ref ─► PFD ─up/dn─► CP ─► LF (R, C1, C2) ──vctrl──► RING ── 8 nodes ─► OBUF x8 ─► ph[7:0]
           ▲                     │                      ▲  ▲       └─────► TAP x8 (0 and 4 used)
           │               WCOMP ┘ win_hi, win_lo       │  band[3:0], trim code
           │                     │                      │
           │                     ▼                      │
           │           kobring_ctrl (ref_clk) ──────────┘  pd, preset, cp_en, icp, band, trim, divsel
           │                     ▲
           └─ fb_clk ◄─ COUNT ÷8/9/10 ◄─ CML2CMOS ◄─ DIV2 ◄─ taps 0 and 4
   BIAS: beta multiplier ─► RING, DIV2 (enable), WCOMP, TRIM;  V/R leg ─► CP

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
supply and carries no resistor spread. The loop filter is R = 4 kOhm in series with C1 = 80 pF, with C2 = 1 pF
across them, which sets the closed-loop bandwidth near 10 MHz with the ring's gain.

The pump gives 50.06 uA at tt and 25 C in the 5.0 GHz mode (pump bench circuit, edca1c5, transistors). Over R
at +-20% its current follows 1/R within 3.2% at tt and ff, and at ss with R at 0.8 it gives 11.8% less Icp times
R than 1/R would (fit bench, b195275). The loop model's bandwidth cases take these measured currents at each R
end. Under mismatch (``make pump-mismatch``, 20 seeds with 15 mV a device line on the bias, PFD and pump, each
corner at its own temperature, R and C, circuits of 3893523, transistors) the up and down currents at vmid
differ as below. The seeds that gave no figure had a static offset beyond the bench's 40 ps search.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mismatch sigma at vmid
     - Worst mismatch over the window
     - Static offset sigma
     - Worst static offset
     - Seeds with no figure
   * - tt, 25 C
     - 21.0 %
     - 50.5 %
     - 15.2 ps
     - +29.5 ps
     - 2 of 20
   * - ss, 125 C
     - 15.5 %
     - 37.0 %
     - 12.7 ps
     - +21.6 ps
     - 1 of 20
   * - ff, -40 C
     - 20.9 %
     - 48.7 %
     - 16.4 ps
     - -28.9 ps
     - 3 of 20

The spur estimate takes the fitted mismatch of the nominal devices away from zero by three of these sigmas
(47 to 63%). The model bench at ss (ad3f67e) gave -79.3 dBc with it and -125.2 dBc without it, against the
stretch goal of -35 dBc. The architecture's budget of 3% applies to the nominal devices, which meet it; the
spread over seeds is far larger and stays open in the pending list.

DIV2's tails mirror a local V/R leg on a resistor of the loads' kind, so its swing holds over the R spread: at
ss and 125 C its least swing is 447.4 mV with R at 1.2 and 336.7 mV with R at 0.8 (divider bench, 88426bb,
transistors, driven at the ring's own supply).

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

A start runs at reset release with CTRL.start at 1, or when start is written from 0 to 1. Writing start to 0
returns to the reset step at any time.

To change the mode, write CTRL with the new mode and start left at 1. A change of divsel runs the reset step
and then the whole start-up in the new mode, from bias, with lol and timeout cleared; writing the mode that
is set restarts nothing. In the loop model at tt (logic bench at 99e13e3, model with the logic in d_cosim)
the loop locked again with vctrl inside the window 3.612, 3.900 and 4.188 us after writes from 5.0 to 4.0,
4.0 to 4.5 and 4.5 to 5.0 GHz, on bands 6, 8 and 9, under the 8 us of the cold start.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Step
     - Action
     - Length
   * - reset
     - pd and preset high, cp_en low, band 0, trim 512, the mode's divsel and icp
     - while rst_n is low or start is 0, then one cycle
   * - bias
     - pd low. The bias settles within 34 ns with every load of the IP on it and the filter preset within 414 ns (bias_settle and preset_settle decks).
     - 128 cycles (0.512 us)
   * - search
     - Climb from band 0, 4 cycles to settle and a count of fb_clk over W = 32 cycles a band. A band ends the
       climb only when its count reaches 32 and rises over the band below, and the rise is confirmed by a
       recount of both over 128 cycles (a flat count is a free-running divider). The nearer of the two to 128
       is kept. Band 0 may be kept when the climb ends on band 1 and band 1 counts at least 2 more than band 0
       over 128 cycles. If band 15 stays below 32, trim rises in 32-code steps, and only at trim 1023 is
       cal_fail set.
     - 36 cycles a band, at most 840 cycles (3.36 us) at trim 512
   * - acquire
     - preset low, pump on, lock detector armed
     - until lock, at least 257 cycles (1.03 us)
   * - lock
     - The running difference of reference cycles and fb_clk edges has stayed within +-1 for 256 cycles.
       locked rises and the sequencer enters track on the same edge.
     - 256 cycles
   * - track
     - When win_hi or win_lo has held for a dwell, trim steps by one code toward the window, and the window
       is then ignored for 28 cycles while vctrl answers the step through the loop.
     - one code every 176 ns at most at the reset dwell

The times below come from the loop model's cold start in the 5.0 GHz mode, each fit at its own corner
temperature (``make start-timing`` at 0364ee8, model with the logic in d_cosim). They are in us after reset
release.

.. list-table::
   :header-rows: 1
   :widths: 34 36 10 10 10

   * - Moment
     - Read from
     - tt
     - ss
     - ff
   * - bias starts
     - pd falls as the state leaves reset
     - 0.008
     - 0.008
     - 0.008
   * - bias settled, search starts
     - the state enters search
     - 0.520
     - 0.520
     - 0.520
   * - band found, acquire starts
     - the state leaves search, preset falls and cp_en rises
     - 3.304
     - 3.736
     - 2.440
   * - lock, into track
     - the last rise of locked
     - 4.332
     - 4.764
     - 3.468
   * - phase settled
     - the model's phase error stays within 5 ps to the end
     - 5.220
     - 6.236
     - 3.632

The search ended on band 11 at tt, 14 at ss and 5 at ff, each at trim 512. Note that locked rises before the
phase has settled (the phase error is -45, -85 and -8 ps at tt, ss and ff when it rises), because the lock
detector counts edges and not phase. The specification's cold start row is judged on the rise of locked.

Loss of lock is the difference leaving +-1 of its value at lock for two cycles, one or two cycle slips.
locked falls and STATUS.lol sets on the same edge. With auto_restart the search runs again. Without it the
logic stays in acquire and is not called locked again until lol is cleared. timeout sets when no lock is seen
within 1000 cycles of an entry to acquire, after the search or after a loss of lock.

.. image:: plots/cold_start_tt.png

Cold start at tt, 25 C, in the 5.0 GHz mode: ring frequency, band and trim, vctrl and phase error with the
steps of the sequence shaded (loop model with the tt fit, ``make model-plots`` at 0364ee8).

Power by block
--------------

With ``--power`` the loop bench's ten-cycle check feeds each group of blocks in ``kobring_top`` through a
0 V source of its own and averages its current over the last five reference cycles, in lock in the 5.0 GHz
mode with the lane loads on ph[7:0]. The table is from such a run at tt and 25 C (``signoff sim`` of the loop
bench at 8c9a047, where the check always did this, transistors). That run is of the first cut of the ring.
The second cut draws 2.72 mW in all at tt in the loop bench's check (74911f0), and the ring bench puts its
ring and trim at 1.42 mW at tt and 125 C (406400e), against 0.85 mW on the first cut. With the quiet supply
the IP draws 3.22 mW at tt (loop bench at feab111, transistors) and the ring and trim 1.97 mW at tt and 125 C
(ring bench at d6828c4), because the trim cells that are steered away from vring flow into vss. The filter and the band bank draw no supply
current. The sign-off runs the check without the extra sources, because with them and the merged cells the
operating point at ff failed where either alone converged.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Block
     - Power (mW)
     - Note
   * - output buffers, 8
     - 0.647
     - each drives 20 fF and one lane inverter
   * - ring core
     - 0.457
     - its fixed and vctrl-driven sources into vring
   * - DIV2
     - 0.331
     - CML, tail from nbias
   * - trim DAC
     - 0.311
     - its segments into vring and its regulator
   * - taps, 8
     - 0.170
     -
   * - window comparator
     - 0.134
     -
   * - charge pump
     - 0.062
     - with its V/R reference
   * - bias
     - 0.049
     -
   * - tap loads, 6
     - 0.023
     - replicas of the divider's clock pins
   * - counter
     - 0.011
     -
   * - CML-to-CMOS
     - 0.007
     -
   * - PFD
     - 0.002
     -
   * - IP in all
     - 2.203
     - the specification's power row allows 20 mW

Results
-------

The rows of the loop model's agreement, the thermal ramp and the tracker come from the whole run of 0466344
(README, Results), which changed them; the others give the figures of the whole run of 013ee76 on six cores (``signoff run signoff/kobring.toml`` on a
clean clone with an empty HOME, as CI runs it), with the ring rows at ff and 125 C from the same run's band
transient and a hand run of the ring bench, because that run gave no trim step there (see the README). Block
figures come from transistor-level schematic runs with the estimated wire load of 0.15 fF a net (0.3 fF in the
wire rows) at tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20%) and ff (0.735 V, -40 C, R and C -20%),
each block row at -40 and 125 C and each project row at its own crossing. Model figures come from the loop
model fitted by the model bench to transistor decks of the blocks at the same corner. Random jitter and the
spur are estimates from simulated sensitivities and device noise, and the kit's model cards carry no noise
parameters, so BSIM-CMG's defaults apply. The worst figure over the corners is given.

.. list-table::
   :header-rows: 1
   :widths: 28 11 17 13 7 16 8

   * - Row
     - Limit
     - Figure
     - Where
     - Run
     - Source
     - Status
   * - ``ring_low_end`` band 0 at the low window edge
     - at most 3.9
     - 3.7344 GHz
     - ff, 125 C
     - 013ee76
     - transistors, ring bench
     - met
   * - ``ring_high_end`` band 15 at the high window edge
     - at least 5
     - 7.4017 GHz
     - ss, 125 C
     - 013ee76
     - transistors, ring bench
     - met
   * - ``ring_band_overlap`` least overlap of adjacent bands
     - at least 33.4
     - 49.48 %
     - ss, 125 C
     - 013ee76
     - transistors, ring bench
     - met
   * - ``trim_step`` largest trim step
     - at most 0.05
     - 0.0357 %
     - ss, -40 C
     - 013ee76
     - transistors, ring bench
     - met
   * - ``divider_low_edge`` divides by two from
     - at most 3.5
     - 3.15 GHz
     - tt, -40 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_high_edge`` divides by two up to
     - at least 5.5
     - 6.05 GHz
     - tt, -40 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_swing`` DIV2 swing into its load
     - at least 150
     - 447.4 mV
     - ss, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_no_false_count`` chain rate below 3.5 GHz over its rate at 3.9 GHz
     - at most 0.98
     - 0.8962
     - ff, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``phase_spacing`` phase spacing error under mismatch, 20 seeds
     - at most 2.5
     - 4.721 ps
     - ss
     - 013ee76
     - transistors, spacing bench
     - pending, three attempts
   * - ``power`` the IP in lock, 5.0 GHz mode
     - at most 20
     - 3.2613 mW
     - tt
     - 013ee76
     - transistors, loop bench (ten-cycle check)
     - met
   * - ``lock_typical`` lock on transistors
     - at least 1
     - 1
     - tt
     - 013ee76
     - transistors and model oscillator, loop bench
     - met
   * - ``lock_every_corner`` lock at every corner
     - at least 1
     - 1
     - tt
     - 013ee76
     - transistors and model oscillator, loop bench
     - met
   * - ``model_agreement`` loop model's own deck against the transistor check, 20 ps step
     - at most 20
     - 14.26 %
     - tt
     - 0466344
     - model against transistors, loop bench
     - met
   * - ``bandwidth_low`` least closed-loop bandwidth
     - at least 5
     - 5.457 MHz
     - ff
     - 013ee76
     - model, model bench
     - met
   * - ``bandwidth_high`` greatest closed-loop bandwidth
     - at most 20
     - 17.679 MHz
     - ss
     - 013ee76
     - model, model bench
     - met
   * - ``peaking`` jitter-transfer peaking
     - at most 1.5
     - 1.088 dB
     - ff
     - 013ee76
     - model, model bench
     - met
   * - ``random_jitter`` 100 kHz to 100 MHz
     - at most 5
     - 2.324 ps
     - ff
     - 013ee76
     - estimate from transistor .noise, ISF and the model's loop shaping
     - met
   * - ``cold_start`` cold start to lock
     - at most 8
     - 4.62 us
     - ss
     - 013ee76
     - model with the logic, model bench
     - met
   * - ``thermal_ramp_lock`` from -40 and from 125 C and back, 100 us each way
     - at least 1
     - 1
     - every corner
     - 0466344
     - model with the logic, model bench
     - met
   * - ``tracking_step`` largest tracker step
     - at most 35
     - 11.40 ps
     - ff
     - 0466344
     - model with the logic, model bench
     - met
   * - ``tracking_burst`` (project) largest burst of tracker steps
     - at most 35
     - 52.60 ps
     - ss
     - 0466344
     - model with the logic, model bench
     - pending, three attempts
   * - ``logic_bench`` logic bench failures
     - at most 0
     - 0
     - tt
     - 013ee76
     - model with the logic, logic bench
     - met
   * - ``logic_cases`` logic bench cases
     - at least 10
     - 18
     - tt
     - 013ee76
     - model with the logic, logic bench
     - met
   * - ``logic_reset`` unknown outputs after reset
     - at most 0
     - 0
     - tt
     - 013ee76
     - Icarus, reset bench
     - met
   * - ``flow_routing`` routing violations
     - at most 0
     - 0
     - tt
     - 013ee76
     - OpenROAD flow, flow bench
     - met
   * - ``flow_setup`` worst setup slack, 5% derate
     - at least 0
     - 1541.09 ps
     - tt
     - d0b9a12
     - OpenROAD flow, flow bench
     - met
   * - ``flow_hold`` worst hold slack, 5% derate
     - at least 0
     - 22.09 ps
     - tt
     - d0b9a12
     - OpenROAD flow, flow bench
     - met
   * - ``ring_start`` (project) ring running after pd falls
     - at most 500
     - 0.08291391 ns
     - ff, 125 C
     - 013ee76
     - transistors, ring_start deck
     - met
   * - ``ring_preset_high`` (project) n4..n7 in full power-down, share of vring
     - at least 0.9
     - 1.000007
     - ss, -40 C
     - 013ee76
     - transistors, ring_preset deck
     - met
   * - ``ring_preset_low`` (project) n0..n3 in full power-down, share of vring
     - at most 0.1
     - 0.002151638
     - ff, 125 C
     - 013ee76
     - transistors, ring_preset deck
     - met
   * - ``ring_latch_condition`` (project) pair gx over stage gm at the common level
     - at least 0.146
     - 0.2379808
     - ss, -40 C
     - 013ee76
     - transistors, ring_latch deck
     - met
   * - ``pump_icp_r`` (project) Icp R over vdd, from tt 25 C
     - at least -7, at most 7
     - 3.553 %
     - ff
     - 013ee76
     - transistors, pump bench
     - met
   * - ``pump_mismatch`` (project) up and down mismatch over the window
     - at most 3
     - 0.524 %
     - ss
     - 013ee76
     - transistors, pump bench
     - met
   * - ``pfd_reset_low`` (project) PFD reset pulse, least
     - at least 25
     - 26.081 ps
     - ff, -40 C
     - 013ee76
     - transistors, pfd_reset deck
     - met
   * - ``pfd_reset_high`` (project) PFD reset pulse, greatest
     - at most 40
     - 35.6741 ps
     - ss, 125 C
     - 013ee76
     - transistors, pfd_reset deck
     - met
   * - ``static_offset`` (project) PFD and pump static phase offset
     - at least -2.5, at most 2.5
     - -1.49 ps
     - tt
     - 013ee76
     - transistors, pump bench
     - met
   * - ``bias_settle`` (project) bias settled after pd falls, every load on it
     - at most 500
     - 29.7945 ns
     - ss, 125 C
     - 013ee76
     - transistors, bias_settle deck
     - met
   * - ``preset_settle`` (project) vctrl preset from 0 V
     - at most 500
     - 415.203 ns
     - ss, 125 C
     - 013ee76
     - transistors, preset_settle deck
     - met
   * - ``div2_fast`` (project) DIV2 at 5.5 GHz with its load divides by two
     - at least 1
     - 1
     - tt, -40 C
     - 013ee76
     - transistors, div2_fast deck
     - met
   * - ``ring_start_mismatch`` (project) seeds not at full swing after full power-down
     - at most 0
     - 0
     - ss
     - 013ee76
     - transistors, spacing bench
     - met
   * - ``ring_band_overlap_fast_high_rc`` (project) ring_band_overlap at ff, -40 C, R and C x1.2
     - at least 33.4
     - 56.17 %
     - ff R and C x1.2, -40 C
     - 013ee76
     - transistors, ring bench
     - met
   * - ``trim_step_fast_high_rc`` (project) trim_step at ff, -40 C, R and C x1.2
     - at most 0.05
     - 0.0323 %
     - ff R and C x1.2, -40 C
     - 013ee76
     - transistors, ring bench
     - met
   * - ``divider_low_edge_wires`` (project) divider_low_edge at 0.3 fF a net, 125 C
     - at most 3.5
     - 3.15 GHz
     - tt 0.3 fF, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_high_edge_wires`` (project) divider_high_edge at 0.3 fF a net, 125 C
     - at least 5.5
     - 6.05 GHz
     - tt 0.3 fF, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_swing_wires`` (project) divider_swing at 0.3 fF a net, 125 C
     - at least 150
     - 446.7 mV
     - ss 0.3 fF, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_no_false_count_wires`` (project) divider_no_false_count at 0.3 fF a net, 125 C
     - at most 0.98
     - 0.8963
     - ff 0.3 fF, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``pump_icp_r_slow_low_rc`` (project) pump_icp_r at ss, R and C x0.8
     - at least -7, at most 7
     - -2.654 %
     - ss R and C x0.8
     - 013ee76
     - transistors, pump bench
     - met
   * - ``pump_mismatch_slow_low_rc`` (project) pump_mismatch at ss, R and C x0.8
     - at most 3
     - 0.564 %
     - ss R and C x0.8
     - 013ee76
     - transistors, pump bench
     - met
   * - ``static_offset_fast_high_rc`` (project) static_offset at ff, R and C x1.2
     - at least -2.5, at most 2.5
     - -1.58 ps
     - ff R and C x1.2
     - 013ee76
     - transistors, pump bench
     - met
   * - ``static_offset_wires`` (project) static_offset at 0.3 fF a net
     - at least -2.5, at most 2.5
     - -1.84 ps
     - ff 0.3 fF
     - 013ee76
     - transistors, pump bench
     - met
   * - ``pfd_reset_low_wires`` (project) PFD reset pulse at 0.3 fF, least
     - at least 25
     - 27.7447 ps
     - ff 0.3 fF, -40 C
     - 013ee76
     - transistors, pfd_reset deck
     - met
   * - ``pfd_reset_high_wires`` (project) PFD reset pulse at 0.3 fF, greatest
     - at most 40
     - 39.2851 ps
     - ss 0.3 fF, 125 C
     - 013ee76
     - transistors, pfd_reset deck
     - met
   * - ``divider_low_edge_slow_low_r`` (project) divider_low_edge at ss, 125 C, R x0.8, C x0.8 and x1.2
     - at most 3.5
     - 3.15 GHz
     - ss R and C x0.8, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_high_edge_slow_low_r`` (project) divider_high_edge at ss, 125 C, R x0.8, C x0.8 and x1.2
     - at least 5.5
     - 6.05 GHz
     - ss R and C x0.8, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_swing_slow_low_r`` (project) divider_swing at ss, 125 C, R x0.8, C x0.8 and x1.2
     - at least 150
     - 336.7 mV
     - ss R x0.8, C x1.2, 125 C
     - 013ee76
     - transistors, divider bench
     - met
   * - ``divider_no_false_count_slow_low_r`` (project) divider_no_false_count at ss, 125 C, R x0.8, C x0.8 and x1.2
     - at most 0.98
     - 0.8934
     - ss R x0.8, C x1.2, 125 C
     - 013ee76
     - transistors, divider bench
     - met

Closed loop on transistors
--------------------------

The loop bench uses the specification's two-run form, because 250 ns of the whole IP would take hours at the
2 ps step that the kit's models need. A preset search finds band and vctrl for 5.0 GHz on the whole IP with
the pump off. Ten reference cycles of the whole IP then start in lock with the reference stepped 20 ps late,
and a settling run of 250 ns keeps the bias, PFD, pump, filter and comparators on transistors around the loop
model's oscillator and XSPICE dividers, fitted to the preset at that corner. In the sign-off run of f10da6a:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vctrl
     - Preset runs
     - Check starts at
     - Check ends at
     - Settled error, spread
     - Agreement
   * - tt
     - 11, 0.3349 V
     - 2
     - -20.37 ps
     - -1.62 ps
     - +0.25 ps, 0.15 ps
     - 6.52%
   * - ss
     - 14, 0.3255 V
     - 2
     - -19.18 ps
     - -2.79 ps
     - -0.92 ps, 0.07 ps
     - 14.32%
   * - ff
     - 6, 0.3328 V
     - 2
     - -19.56 ps
     - -1.43 ps
     - +0.21 ps, 0.05 ps
     - 4.86%

Every check counted exactly one feedback edge a reference cycle and moved vctrl against the error, and every
settling run held lock within 5 ps. The whole-IP decks run on the corner's cells with parallel copies of a
device merged into one device with m. The preset search starts from each process's preset of an earlier
sign-off run with a pair of runs side by side, which also gives the gain, so every corner needed two preset
runs. The check ends just after its tenth counting window, and the settling run steps on a grid that is fine
only near the reference edges. The bench took 11.1 to 11.9 CPU-minutes a corner in this run, against 23.5 to
32.1 in the sign-off run of 4f68854. Against that run the settled error moved by up to 1.3 ps and the check's
last error by up to 0.9 ps, most of it from where the preset lands inside its frequency tolerance (loop notes).

.. image:: plots/lock_transient_tt.png
.. image:: plots/lock_transient_ss.png
.. image:: plots/lock_transient_ff.png

Lock transients at tt, ss and ff, 5.0 GHz mode, 20 ps reference step (loop bench of the sign-off run of
f10da6a, transistors with the model's oscillator in the settling run).

Tuning, temperature and noise
-----------------------------

.. image:: plots/tuning_curves_tt.png
.. image:: plots/tuning_curves_ss.png
.. image:: plots/tuning_curves_ff.png

Ring tuning at each corner at -40 and 125 C, bands 0 to 15 at trim 512 (ring bench of the sign-off run of
f10da6a, transistors). The dotted lines are the ring's targets at the window's edges.

.. image:: plots/thermal_ramp_tt.png

Ramp from -40 to 125 C and back, 100 us each way, 5.0 GHz mode, band 9 from the search, with the lead and
drift that the ramp adds to the ring (loop model with the tt fit, ``make model-plots`` on the sources of
99e13e3; model notes, Readings). ``ramp_locked`` is 1, the tracker made 100 steps between 92 and 108 us,
one every 176 ns, the largest tracking step is 7.25 ps, and over that burst the phase error went from about
+11 to -10 ps (``track_burst_ps`` 20.69 ps). The ramps from -40 C at ss and ff give bursts over the 35 ps of
the project row ``tracking_burst``, which is open in ``signoff/pending``.

.. image:: plots/phase_noise.png

Phase noise by source at tt, 25 C, in the 5.0 GHz mode. This is an estimate: device noise from transistor
``.noise`` at bias points over the ring's cycle, the ring's impulse sensitivity from charge kicks and the
loop model's transfer functions (``kobring/noise.py`` with the tt fit, the noise budget's tt run of the
present design, see the noise notes). The reference and divider curves are both an assumed -150 dBc/Hz floor and lie on
each other, and the total lies under the supply curve, which dominates.

Logic layout
------------

``kobring_ctrl`` goes through the kit's stock OpenROAD flow for ASAP7 at the 250 MHz reference clock, with
the SDC in ps and fF, a 5% derate on cells and nets, synthesis at the slow corner and repair at the slow and
fast corners with a 20 ps hold margin (``flow/``, ``make flow``, see the layout notes). The flow bench reads
the detailed router's violation count and the slack at each corner after routing, with parasitics from the
routed layout. In the bench's run at 498088f (``signoff sim``, the flow on two threads):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Row
   * - setup slack
     - 1527.45 ps
     - 1782.09 ps
     - ``flow_setup``, at least 0
   * - hold slack
     - 24.72 ps
     - 22.57 ps
     - ``flow_hold``, at least 0
   * - routing violations
     - 0
     -
     - ``flow_routing``, 0

The block has 1765 cells besides fill and taps (191 flops) on a die of 29.0 by 29.0 um at 30%
utilisation. The planted fault ``tests/faults/flow_hold_repair_off.patch`` switches off timing repair
after the clock tree and after global routing, and leaves the register-bus inputs at -21.75 ps of hold
slack at the slow corner.

.. image:: plots/logic_layout.png

Routed layout of ``kobring_ctrl`` (``make flow``, 6_final.gds drawn with KLayout).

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
R and C at 0.8, the static offset at ff with R and C at 1.2). A fourth, the trim DAC's regulator ringing at
ff and -40 C with R and C at 1.2, went with the regulator, and the ring's overlap and trim step are held
there in the sign-off (56.50% and 0.0324% in a hand run of the ring bench at d6828c4).

Bench run times
---------------

Two whole runs of ``.ci/run`` are the record of this revision's run times, each on a clean clone with an empty
HOME and nothing else simulating on the machine: 89c6dae on all of the machine's 8 cores, and 0dd5528, whose
benches differ from it only in their time limits (its committed fits were remade with the same values),
restricted to 2 cores (``taskset -c 0,1 /usr/bin/time -v bash .ci/run``). Both exited 0 with ``SIGNOFF OPEN``,
spec 54 of 56 rows met (``phase_spacing`` and ``tracking_burst`` open) and faults 4 of 4, and gave the same
figure for every row.

.. list-table::
   :header-rows: 1

   * - Run
     - Rows
     - Faults
     - Whole ``.ci/run``
     - CPU (user and system)
   * - 8 cores, 89c6dae
     - 59.1 minutes
     - 15.1 minutes
     - 75.9 minutes
     - 495 CPU-minutes
   * - 2 cores, 0dd5528
     - 167.8 minutes
     - 15.6 minutes
     - 185.2 minutes
     - 367.2 CPU-minutes

Each bench run holds one of signoff's cores, and its own workers take at most half the cores that ``nproc``
gives (one on 2 cores): the loop bench runs its check and settling run side by side, the spacing bench up to
four seeds at a time, the model bench up to three workers, and the flow up to four threads. On 8 cores about
three runs therefore share each core, and most benches cost more CPU than on 2 (loop 131.3 against 96.1
CPU-minutes). The same benches also cost different CPU from one 2-core run to another: the ring bench took 3.5
CPU-minutes a point and the spacing bench 37.2 in the 2-core run of d0b9a12, against 7.3 and 54.9 in that of
0dd5528, and the run of d0b9a12 took 125.3 minutes and 247.9 CPU-minutes in all; the cause was not run down.
CPU is the bench's own figure (``cpu_minutes``, the script and its simulators); the plain decks print none, so
their wall time is given, which bounds it. A run's wall time is from its command's start to its last file.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes in all, 8 and 2 cores
     - Longest run in wall minutes, 8 and 2 cores
     - Limit (minutes)
   * - loop
     - 3 (tt, ss, ff)
     - 131.3, 96.1
     - 48.4, 34.5
     - 100
   * - spacing
     - 1 (ss, 20 seeds)
     - 75.1, 54.9
     - 34.9, 55.0
     - 100
   * - divider
     - 11 (corners, temperatures, crossings and twice the wire load)
     - 65.3, 44.3
     - 7.3, 5.0
     - 25
   * - ring
     - 7
     - 46.1, 51.3
     - 10.5, 9.8
     - 30
   * - flow
     - 1
     - 16.7, 11.6
     - 24.9, 11.6
     - 75
   * - pump
     - 8
     - 29.6, 18.0
     - 4.9, 2.6
     - 15
   * - model
     - 3
     - 18.1, 14.9
     - 4.8, 5.5
     - 30
   * - logic
     - 1
     - 1.7, 1.4
     - 1.7, 1.4
     - 5
   * - reset
     - 1
     - under 0.1
     - under 0.1
     - 2
   * - ring_preset (deck)
     - 6
     - not printed
     - 9.8, 4.9
     - 30
   * - ring_start (deck)
     - 6
     - not printed
     - 3.4, 2.1
     - 10
   * - bias_settle (deck)
     - 6
     - not printed
     - 2.1, 1.1
     - 10
   * - ring_latch, ring_powerdown, preset_settle, pfd_reset, div2_fast (decks)
     - 6 each, pfd_reset 12
     - not printed
     - 8 cores: at most 0.6, 0.8, 0.4, 0.1, 0.8; 2 cores: at most 0.2, 0.6, 0.3, 0.1, 0.5
     - 5

Each limit is about three times the bench's longest run on 8 cores, where runs share the cores, and never
under 5 minutes; the loop and spacing benches stop at 100, since a longer run leaves CI no time for the rest.
The loop bench's free run and check stop at 75 minutes each (19.4 and 23.2 on 8 cores), and the flow bench
stops the flow at 70. The limits had been set from 2-core runs with the machine to themselves, and in the run
of 89c6dae the flow, divider, pump and ring preset benches used 0.90 to 0.99 of them; CI's run of c22c7a9
failed ``flow_hold`` (failure notes, Bench limits at the edge of a shared machine's runs).

The faults each rerun the row they must fail, at every corner and temperature point of that row. DIV2
clocked in phase fails the ``div2_fast`` deck at six points (0.8 and 1.4 wall minutes at most a point, on 8
and 2 cores), the doubled pump mirror fails ``bandwidth_high`` through the model bench at three corners (23.2
and 15.5 CPU-minutes in all), the reversed tracker the logic bench (1.9 and 1.3) and the flow without hold
repair ``flow_hold`` (14.8 and 10.9).

Limits of this revision
-----------------------

- Random jitter (an estimate from simulated sensitivities and device noise) meets its limit with the quiet
  supply: 2.23 ps at tt, 2.44 ps at ss and 2.19 ps at ff in the worst mode (hand runs of the noise budget at
  d6828c4, noise notes; the sign-off run's model bench gives the figures of record in the README). The
  second cut before it read 11.0, 10.9 and 53.0 ps, and the ff figure came from one bias point whose
  operating point ran away. The goal of 2 ps is not reached.
- The ring's supply moves by 0.1 to 0.6% over a few microseconds after the start-up bypass opens, from
  leakage through the filter resistors, and the loop takes it up on vctrl (ring notes, Start-up).
- Phase spacing misses its limit. The second cut of the ring leaves power-down in a differential state, and
  every one of the 20 seeds starts at full swing and is placed, but the worst spacing error is 4.721 ps
  against 2.5 ps (transistors, spacing bench in the whole run of 013ee76), and the best of the three recorded
  attempts, on an earlier drawing, read 3.324 ps (transistors, spacing bench at fdf1eb1). The buffers and taps
  alone give a standard deviation of 1.0 ps against the 0.75 ps that 20 seeds need, so their inputs need about
  2.4 times their fins, with the ring resized for the load (buffer notes, Results). Three attempts are
  recorded in ``signoff/pending``.
- The thermal ramps run from both ends in every mode, with the band from the search, and add a ring drift
  that steps the tracker in every ramp, because the second cut barely drifts at fixed codes. Every ramp holds
  lock, but the bursts of tracker steps in the ramps from -40 C at ss and ff move the phase by up to 52.6 ps
  against the project row's 35 ps (model bench at 99e13e3, ``signoff/pending``).
- The closed loop on transistors is judged by the specification's two-run form.
- The loop model gives bands 0, 8 and 15 their own fitted temperature drift and interpolates the other bands
  between them; the drift of the bands between is not measured.
- At 0.3 fF a net the PFD reset pulse and the static offset miss their project limits, and four crossings
  of the specification's ranges miss a block row (see Margins at twice the wire load).
- The whole ``.ci/run`` takes longer than the plan allows on 2 cores: 185.2 minutes and 367.2 CPU-minutes for
  0dd5528 restricted to 2 cores, and 125.3 minutes and 247.9 CPU-minutes for the same benches at d0b9a12,
  against the plan's 110 minutes and about 200 CPU-minutes; on 8 cores the run of 89c6dae took 75.9 minutes
  (see Bench run times, and ``ci_two_core_time`` in ``signoff/pending``).

