Doubled wire loads
==================

Design
------

On ASAP7 nothing analog is drawn, so there is no extraction. In its place we double the wire load on every
local net. Every block netlist in spice/ places a capacitor of ``{cwire}`` from each of its nets to vss, and
the benches add one on every net between blocks. The corners set cwire to 0.15 fF, and here it goes to
0.3 fF. The ring, divider and pump benches and the fits of the loop model run at both loads at each corner's
own temperature (tt 25 C, ss 125 C, ff -40 C).

Runs
----

``make wires`` runs three ``signoff sim`` commands, one a corner, each with the ring, divider and pump benches
and ``--at temp=T --at cwire=0.15e-15,0.3e-15``. A row's own temperatures are replaced by ``--at temp``, so
every run is at the corner's own temperature. The pump bench covers -40 and 125 C inside each run, as it does
in the sign-off. A fourth command runs the divider at 125 C and 0.3 fF on every corner. The fits
(benches/fit.py) then run once for each corner and load, with the corner's settings and SIGNOFF_CWIRE in the
environment. At ``JOBS=3`` no more than three ngspice processes run at once. Everything is written to
build/wires, and benches/wires.py writes the tables below from those runs. The script fails when a figure, a
fit or the commit stamp is missing. The run of commit cbfc0da took 85 minutes of wall time and about
214 CPU-minutes (ring 71, divider 71, pump 31, fits 41), with other runs sharing the machine.

The margin is the distance from the limit as a share of the limit, positive where the row is met. For a row
with two limits it is taken to the nearer one. The change in margin is the margin at 0.3 fF less the margin
at 0.15 fF at the same corner. Each figure and margin is the worst over tt, ss and ff, and the corner is
named beside it.

Results
-------

.. Tables written by benches/wires.py

Made by ``make wires`` at commit cbfc0da. Every figure is on transistors (schematic with wire
loads).

.. list-table:: Block rows at each corner's own temperature, worst over tt, ss and ff
   :header-rows: 1

   * - row
     - at 0.15 fF
     - at 0.3 fF
     - margin at 0.15 fF
     - margin at 0.3 fF
     - change in margin
     - limit
   * - ring_low_end
     - 3.685 (ff)
     - 3.688 (ff)
     - +5.5 %
     - +5.4 %
     - -0.1 % (ff)
     - at most 3.9 GHz
   * - ring_high_end
     - 5.975 (ss)
     - 5.87 (ss)
     - +19.5 %
     - +17.4 %
     - -2.4 % (ff)
     - at least 5 GHz
   * - ring_band_overlap
     - 48.38 (ss)
     - 51.02 (ss)
     - +44.9 %
     - +52.8 %
     - +2.2 % (ff)
     - at least 33.4 %
   * - trim_step
     - 0.0275 (ff)
     - 0.0277 (ff)
     - +45.0 %
     - +44.6 %
     - -0.4 % (ff)
     - at most 0.05 %
   * - divider_low_edge
     - 2 (tt)
     - 2 (tt)
     - +42.9 %
     - +42.9 %
     - 0.0 % (tt)
     - at most 3.5 GHz
   * - divider_high_edge
     - 10 (tt)
     - 10 (tt)
     - +81.8 %
     - +81.8 %
     - 0.0 % (tt)
     - at least 5.5 GHz
   * - divider_swing
     - 379 (ss)
     - 378.2 (ss)
     - +152.7 %
     - +152.1 %
     - -1.1 % (ff)
     - at least 150 mV
   * - divider_no_false_count
     - 0.8973 (ff)
     - 0.8973 (tt)
     - +8.4 %
     - +8.4 %
     - 0.0 % (tt)
     - at most 0.98
   * - ring_start
     - 0.186 (ss)
     - 0.193 (ss)
     - +100.0 %
     - +100.0 %
     - 0.0 % (ss)
     - at most 500 ns
   * - pump_icp_r
     - -3.622 (ss)
     - -3.622 (ss)
     - +48.3 %
     - +48.3 %
     - 0.0 % (tt)
     - at least -7 and at most 7 %
   * - pump_mismatch
     - 2.135 (ss)
     - 2.135 (ss)
     - +28.8 %
     - +28.8 %
     - 0.0 % (tt)
     - at most 3 %
   * - pfd_reset_low
     - 26 (ff)
     - 35.9 (ff)
     - +4.0 %
     - +43.6 %
     - +39.6 % (ff)
     - at least 25 ps
   * - pfd_reset_high
     - 39.2 (ss)
     - 51.5 (ss)
     - +2.0 %
     - -28.7 %
     - -32.2 % (tt)
     - at most 40 ps
   * - static_offset
     - 1.74 (ff)
     - 2.78 (tt)
     - +30.4 %
     - -11.2 %
     - -46.4 % (tt)
     - at least -2.5 and at most 2.5 ps
   * - bias_settle
     - 34 (ss)
     - 34 (ss)
     - +93.2 %
     - +93.2 %
     - 0.0 % (tt)
     - at most 500 ns
   * - preset_settle
     - 414.1 (ss)
     - 414.1 (ss)
     - +17.2 %
     - +17.2 %
     - 0.0 % (ff)
     - at most 500 ns

.. list-table:: Divider rows at 125 C and 0.3 fF
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - limit
     - least margin
   * - divider_low_edge
     - 2
     - 2
     - 2
     - at most 3.5 GHz
     - +42.9 % (tt)
   * - divider_high_edge
     - 10
     - 10
     - 10
     - at least 5.5 GHz
     - +81.8 % (tt)
   * - divider_swing
     - 413.1
     - 378.2
     - 416.8
     - at least 150 mV
     - +152.1 % (ss)
   * - divider_no_false_count
     - 0.8973
     - 0.8973
     - 0.8974
     - at most 0.98
     - +8.4 % (ff)

.. list-table:: Fits, ring at 25 C, pump, PFD and window at the corner's own temperature
   :header-rows: 1

   * - parameter
     - tt 0.15 fF
     - tt 0.3 fF
     - ss 0.15 fF
     - ss 0.3 fF
     - ff 0.15 fF
     - ff 0.3 fF
   * - band 0 at vmid and 25 C (GHz)
     - 3.051
     - 3.047
     - 2.136
     - 2.133
     - 4.179
     - 4.172
   * - band 15 at vmid and 25 C (GHz)
     - 6.696
     - 6.588
     - 5.826
     - 5.712
     - 7.392
     - 7.296
   * - Kvco at 25 C (%/V)
     - 108.2
     - 108.4
     - 120.5
     - 116.0
     - 101.8
     - 102.0
   * - least Kvco (%/V)
     - 82.9
     - 83.0
     - 90.7
     - 87.2
     - 78.5
     - 78.6
   * - trim LSB, down (%)
     - 0.0331
     - 0.0331
     - 0.0345
     - 0.0334
     - 0.0320
     - 0.0320
   * - trim LSB, up (%)
     - 0.0254
     - 0.0254
     - 0.0262
     - 0.0251
     - 0.0248
     - 0.0249
   * - pump charge gain
     - 0.7063
     - 0.6679
     - 0.7434
     - 0.7125
     - 0.6601
     - 0.6255
   * - PFD reset (ps)
     - 31.2
     - 39.7
     - 39.2
     - 51.5
     - 26.0
     - 32.1
   * - window high trip (V)
     - 0.4616
     - 0.4619
     - 0.4374
     - 0.4379
     - 0.4839
     - 0.4841
   * - window low trip (V)
     - 0.2370
     - 0.2366
     - 0.2253
     - 0.2248
     - 0.2501
     - 0.2498
   * - window hysteresis (mV)
     - 13.3
     - 13.9
     - 10.4
     - 11.2
     - 12.3
     - 12.9
   * - CPU (min)
     - 6.3
     - 6.4
     - 6.9
     - 6.8
     - 7.7
     - 7.2

.. list-table:: CPU minutes of each bench run, script and ngspice (divider: ngspice alone)
   :header-rows: 1

   * - bench
     - tt 0.15 fF
     - tt 0.3 fF
     - ss 0.15 fF
     - ss 0.3 fF
     - ff 0.15 fF
     - ff 0.3 fF
   * - ring
     - 12.3
     - 11.9
     - 10.1
     - 10.1
     - 13.8
     - 12.7
   * - divider
     - 9.0
     - 8.6
     - 7.1
     - 7.8
     - 8.1
     - 8.6
   * - pump
     - 5.3
     - 4.5
     - 5.0
     - 5.1
     - 5.4
     - 5.4

.. End of the tables written by benches/wires.py

Every row of the ring and the divider holds at 0.3 fF at every corner, and so do the pump's current, mismatch
and settling rows. Two PFD rows miss:

- ``pfd_reset_high``. The reset pulse grows by 23 to 31% with the doubled load and reads 42.3 ps at tt and
  51.5 ps at ss, against at most 40 ps.
- ``static_offset``. The offset at -40 C and ``vctrl`` at 0.35 of ``vdd`` reads +2.78 ps at tt and +2.64 ps
  at ff, against +-2.5 ps. At ss it reads +2.39 ps, 4.4% inside the limit.

At 0.15 fF these runs repeat the figures of the pump, ring and divider results at the same corners and
temperatures (for example the reset pulse of 29.4, 39.2 and 26.0 ps), so the change in each row comes from the
load alone.

The fits move little except where the PFD moves. Band 15 at ``vmid`` falls by 1.3 to 2.0% and band 0 by
under 0.2%. The fitted reset pulse follows the pump bench, and the charge gain falls by 4 to 5% (0.706 to
0.668 at tt). At ss the reference band, the band nearest 5.0 GHz, moves from 13 to 14, so the Kvco and trim
LSB there are those of another band.

Besides the two misses, three margins are under 10% at 0.3 fF:

- ``ring_low_end`` has +5.4% at ff and -40 C, as it had at 0.15 fF (see Ring range).
- ``divider_no_false_count`` has +8.4% at every corner. The row divides the chain's rate at 3.5 GHz by its
  rate at 3.9 GHz, and a chain that neither misses nor adds edges gives 3.5 / 3.9 = 0.897, so the margin is
  set by the row and not by the load.
- ``static_offset`` has +4.4% at ss (see Static offset).

The pump bench prints one reset pulse, the one farther from the middle of the range, so at 0.3 fF
``pfd_reset_low`` is judged on the long pulses. The shortest pulse at 0.3 fF is 32.1 ps (ff, -40 C), 28%
inside its limit.

PFD reset pulse
---------------

We read both temperature ends from the bench's own waveforms (``up`` and ``dn`` at ``vdd``/2 with the
inputs in phase and ``vctrl`` at ``vdd``/2):

.. list-table:: Reset pulse and reference edge to ``up`` (ps), pump bench runs of make wires
   :header-rows: 1

   * - corner
     - temp (C)
     - reset at 0.15 fF
     - reset at 0.3 fF
     - edge to ``up`` at 0.15 fF
     - edge to ``up`` at 0.3 fF
   * - tt
     - -40
     - 29.4
     - 37.5
     - 26.9
     - 32.5
   * - tt
     - 125
     - 33.5
     - 42.3
     - 30.9
     - 37.1
   * - ss
     - -40
     - 34.3
     - 44.6
     - 33.9
     - 41.5
   * - ss
     - 125
     - 39.2
     - 51.5
     - 38.8
     - 47.3
   * - ff
     - -40
     - 26.0
     - 32.1
     - 22.1
     - 26.3
   * - ff
     - 125
     - 29.1
     - 35.9
     - 25.4
     - 30.1

The edge delay is taken from the 50% point of the reference source, so it includes the 100 Ohm source and
is only compared between loads. The reset loop slows by 23 to 31% and the set path by 19 to 22%, so the
added load acts on every gate and not on one node. Every node of the reset loop (``rn``, ``rm``, ``rdp``,
``rd``, ``rstb``, ``up1``/``dp1`` and ``uq``/``dq``) is driven by devices of one to four fins. The node ``rd``
also charges through ``Rrd``, and 0.15 fF more there adds 26 kOhm x 0.15 fF = 3.9 ps to its time constant.

The spread over the corners grows with the load, from 26.0 to 39.2 ps (a ratio of 1.51) at 0.15 fF to 32.1
to 51.5 ps (1.60) at 0.3 fF. The limits allow exactly 1.6, so lowering ``Rrd`` cannot re-centre the pulse at
0.3 fF. At 0.4 to 0.5 ps per kOhm, as measured at 0.15 fF (Loop blocks, section PFD), taking ss at 125 C
under 40 ps would take ff at -40 C under 25 ps. We propose a mend that was not run:

- widen the NAND, the two reset inverters and the flip-flops' reset devices two to three times, so that the
  wire load is a small part of each node,
- move more of the pulse into the RC share, which spreads by about 1.3 against 1.76 to 1.84 for a gate chain,
  by loading ``rd`` with a fixed gate of its own and adjusting ``Rrd``,
- check the pulse at both loads at every corner and both temperature ends.

Static offset
-------------

At -40 C every point moved up, by 0.25 to 1.46 ps, and most at 0.35 of ``vdd``, where it was already largest:
+1.32 to +2.78 ps at tt, +1.36 to +2.39 ps at ss and +1.74 to +2.64 ps at ff. At 125 C no point moved by more
than 0.42 ps. The longer reset pulse alone does not account for this. With an up and down mismatch of at most
2.1%, 10 ps more overlap moves the balance by about 0.2 ps. The rest is most likely the timing of the output
pairs. The ``upb`` driver has a one-fin pull-up against a two-fin pull-down, and the ``dnb`` driver is of
minimum size, so both are set in whole fins against nodes that now carry twice the wire load. This was not run
down separately. The drivers would have to be set again at 0.3 fF, where the next fin step moves the offset by
about 1 ps (see Loop blocks, section PFD).

Divider
-------

The divider holds every row at 0.3 fF with its margins nearly unchanged. DIV2 divides at every scan point from
the 2.0 GHz floor to the 10 GHz ceiling of the search at every corner and both loads, so both edges read the
search limits. The least swing falls by under 2 mV, at ss and 125 C from 379.0 to 378.2 mV against the 150 mV
limit. The chain's low-rate ratio stays at 0.8972 to 0.8974, the ideal count at 3.5 GHz. Its clock pins
present 0.6 to 1.5 fF before the wire load (Divider chain, section DIV2), and its loads are 1200 and
300 Ohm, so 0.15 fF more on a net adds about 0.2 ps to an output time constant.

The rows that CI will hold at 125 C and 0.3 fF on every corner are in the second table above, from
``signoff sim signoff/kobring.toml divider --corner tt,ss,ff --at temp=125 --at cwire=0.3e-15``. The
split-load sweep was run again at 0.3 fF (``make div2-sweep CWIRE=0.3e-15``), and its table is in Divider
chain, section Split-load sweep.

Ring range
----------

The ring's range rows at each corner's own temperature, from the ring bench runs of ``make wires``
(transistors), with the Kvco and the trim's half-range that the same runs print:

.. list-table:: Ring range at 0.15 and 0.3 fF
   :header-rows: 1

   * - corner
     - band 0 low (GHz)
     - band 15 high (GHz)
     - least overlap (%)
     - Kvco (%/V)
     - trim half-range (%)
   * - tt, 25 C
     - 2.669, 2.664
     - 7.312, 7.200
     - 66.0, 68.1
     - 95.1, 95.7
     - 12.8, 12.9
   * - ss, 125 C
     - 1.917, 1.914
     - 5.975, 5.870
     - 48.4, 51.0
     - 84.7, 85.5
     - 11.2, 11.2
   * - ff, -40 C
     - 3.685, 3.688
     - 8.498, 8.379
     - 79.6, 80.3
     - 94.5, 94.6
     - 13.7, 13.8

Each cell gives the figure at 0.15 fF and then at 0.3 fF. The doubled load takes 1.4 to 1.8% off the top of
the range, and band 0 moves by under 0.2%, because the bank's capacitors dominate the nodes there. The overlap
grows because the top bands narrow less than their steps. ``ring_low_end`` has 5.4% of margin at ff and
-40 C at both loads. That margin is set by the bank and the fixed current (Ring oscillator, section Design),
and the load moved band 0 there by +3 MHz, which we did not trace further.

An extracted ring on other kits runs at 0.45 to 0.8 of its schematic frequency. Our schematic already carries
0.15 fF a net, and doubling it cost under 2%, so the wire load stands for a small part of that loss. We
scale the band frequencies of the 0.3 fF runs by a factor k and ask where each mode would fall. The band
search climbs from band 0 and keeps the band nearest the target count with ``vctrl`` at ``vmid``, and raises
the trim in 32-LSB steps when band 15 stays below it. A mode is then reached while it is under k times band
15 at the high edge, and with the trim at its top code under that times one plus the half-range.

.. list-table:: Least k at which each mode is reached, 0.3 fF
   :header-rows: 1

   * - corner
     - 4.0 GHz, trim at mid-code
     - 4.0 GHz, top trim
     - 4.5 GHz, trim at mid-code
     - 4.5 GHz, top trim
     - 5.0 GHz, trim at mid-code
     - 5.0 GHz, top trim
   * - tt, 25 C
     - 0.56
     - 0.49
     - 0.63
     - 0.55
     - 0.69
     - 0.62
   * - ss, 125 C
     - 0.68
     - 0.61
     - 0.77
     - 0.69
     - 0.85
     - 0.77
   * - ff, -40 C
     - 0.48
     - 0.42
     - 0.54
     - 0.47
     - 0.60
     - 0.52

At k = 0.8 every mode is still reached. At tt the search would settle on bands 11, 13 and 14 for 4.0, 4.5 and
5.0 GHz, and at ff on bands 5, 8 and 11, each inside the control window at mid-code. At ss and 125 C the
4.0 and 4.5 GHz modes land on bands 14 and 15, and 5.0 GHz lies above band 15 at the high edge (4.70 GHz).
The search would then raise the trim by about 6.5%, some 300 codes at the measured 0.022% a code, and
that leaves under half of the upper trim range for the drift tracker. At the low end of the range, k = 0.45,
no mode is reached at tt or ss. At ff and -40 C only 4.0 GHz is, on band 15 with the trim raised, and the
search sets ``cal_fail`` for the others. Band 0 only moves further below 3.9 GHz as k falls, so the low end is
never at risk, and a common scale leaves the overlap (48% or more) as it is, so no gap opens between bands.

The range would therefore survive an extraction loss down to about k = 0.85 at the slow corner with the trim
free for tracking, and down to 0.77 with the whole upper trim spent. The tuning range itself is wide enough
for a smaller spread of k than 0.45 to 0.8. Band 15 at the high edge at ss and 125 C over band 0 at the low
edge at ff and -40 C is 5.870 / 3.688 = 1.59 at 0.3 fF, while the modes and the low-end limit need
5.0 / 3.9 = 1.28 of it. Any k within a spread of 1.59 / 1.28 = 1.24 to 1 can be placed in the range by moving
the bank and the fixed current, against 0.8 / 0.45 = 1.78 to 1 for the whole spread. Once the extraction
factor is known within that spread, the bank can be re-centred on it. Until then the range cannot be
guaranteed below k = 0.77. Only each corner's own temperature was run here, so ss at -40 C and ff at 125 C are
not in these figures.
