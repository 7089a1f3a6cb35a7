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
fit or the commit stamp is missing. The run of the circuits of 3893523 took about
74 minutes of wall time on two cores, with other runs sharing the machine (ring 15.3, divider 13.0 and pump
7.2 CPU-minutes at 0.15 and 0.3 fF over the three corners, fits 18.6). Each ``signoff sim`` also runs the
project rows' own R and C at the corner, and a row with several points there gives the one of least margin.

The margin is the distance from the limit as a share of the limit, positive where the row is met. For a row
with two limits it is taken to the nearer one. The change in margin is the margin at 0.3 fF less the margin
at 0.15 fF at the same corner. Each figure and margin is the worst over tt, ss and ff, and the corner is
named beside it.

Results
-------

.. Tables written by benches/wires.py

Made by ``make wires`` at commit 3893523. Every figure is on transistors (schematic with wire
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
     - 3.534 (ff)
     - 3.531 (ff)
     - +9.4 %
     - +9.5 %
     - 0.0 % (ss)
     - at most 3.9 GHz
   * - ring_high_end
     - 7.402 (ss)
     - 7.311 (ss)
     - +48.0 %
     - +46.2 %
     - -2.1 % (ff)
     - at least 5 GHz
   * - ring_band_overlap
     - 49.48 (ss)
     - 51.25 (ss)
     - +48.1 %
     - +53.4 %
     - +3.0 % (ff)
     - at least 33.4 %
   * - trim_step
     - 0.029 (tt)
     - 0.0289 (tt)
     - +42.0 %
     - +42.2 %
     - -0.4 % (ff)
     - at most 0.05 %
   * - divider_low_edge
     - 3.15 (tt)
     - 3.15 (tt)
     - +10.0 %
     - +10.0 %
     - 0.0 % (tt)
     - at most 3.5 GHz
   * - divider_high_edge
     - 6.05 (tt)
     - 6.05 (tt)
     - +10.0 %
     - +10.0 %
     - 0.0 % (tt)
     - at least 5.5 GHz
   * - divider_swing
     - 447.4 (ss)
     - 446.7 (ss)
     - +198.3 %
     - +197.8 %
     - -0.8 % (ff)
     - at least 150 mV
   * - divider_no_false_count
     - 0.8952 (ff)
     - 0.8953 (ff)
     - +8.7 %
     - +8.6 %
     - 0.0 % (ss)
     - at most 0.98
   * - ring_start
     - 0.06917 (ff)
     - 0.07003 (ff)
     - +100.0 %
     - +100.0 %
     - 0.0 % (ff)
     - at most 500 ns
   * - pump_icp_r
     - 3.553 (ff)
     - 3.553 (ff)
     - +49.2 %
     - +49.2 %
     - 0.0 % (tt)
     - at least -7 and at most 7 %
   * - pump_mismatch
     - 0.524 (ss)
     - 0.524 (ss)
     - +82.5 %
     - +82.5 %
     - 0.0 % (tt)
     - at most 3 %
   * - pfd_reset_low
     - 26.08 (ff)
     - 27.74 (ff)
     - +4.3 %
     - +11.0 %
     - +6.7 % (ff)
     - at least 25 ps
   * - pfd_reset_high
     - 35.67 (ss)
     - 39.29 (ss)
     - +10.8 %
     - +1.8 %
     - -9.0 % (ss)
     - at most 40 ps
   * - static_offset
     - -1.49 (tt)
     - -1.84 (ff)
     - +40.4 %
     - +26.4 %
     - -14.0 % (ff)
     - at least -2.5 and at most 2.5 ps
   * - bias_settle
     - 29.79 (ss)
     - 29.83 (ss)
     - +94.0 %
     - +94.0 %
     - 0.0 % (ss)
     - at most 500 ns
   * - div2_fast
     - 1 (tt)
     - 1 (tt)
     - 0.0 %
     - 0.0 %
     - 0.0 % (tt)
     - at least 1
   * - ring_band_overlap_fast_high_rc
     - 49.48 (ss)
     - 51.25 (ss)
     - +48.1 %
     - +53.4 %
     - +4.6 % (ff)
     - at least 33.4 %
   * - trim_step_fast_high_rc
     - 0.0323 (ff)
     - 0.0324 (ff)
     - +35.4 %
     - +35.2 %
     - -0.2 % (tt)
     - at most 0.05 %
   * - pump_icp_r_slow_low_rc
     - 3.553 (ff)
     - 3.553 (ff)
     - +49.2 %
     - +49.2 %
     - 0.0 % (tt)
     - at least -7 and at most 7 %
   * - pump_mismatch_slow_low_rc
     - 0.564 (ss)
     - 0.564 (ss)
     - +81.2 %
     - +81.2 %
     - 0.0 % (tt)
     - at most 3 %
   * - static_offset_fast_high_rc
     - -1.78 (tt)
     - 2.58 (tt)
     - +28.8 %
     - -3.2 %
     - -32.0 % (tt)
     - at least -2.5 and at most 2.5 ps
   * - divider_low_edge_slow_low_r
     - 3.15 (tt)
     - 3.15 (tt)
     - +10.0 %
     - +10.0 %
     - 0.0 % (tt)
     - at most 3.5 GHz
   * - divider_high_edge_slow_low_r
     - 6.05 (tt)
     - 6.05 (tt)
     - +10.0 %
     - +10.0 %
     - 0.0 % (tt)
     - at least 5.5 GHz
   * - divider_swing_slow_low_r
     - 336.7 (ss)
     - 336.1 (ss)
     - +124.5 %
     - +124.1 %
     - -0.8 % (ff)
     - at least 150 mV
   * - divider_no_false_count_slow_low_r
     - 0.8953 (ff)
     - 0.8953 (ff)
     - +8.6 %
     - +8.6 %
     - 0.0 % (ss)
     - at most 0.98

.. list-table:: Divider rows at 125 C and 0.3 fF
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - limit
     - least margin
   * - divider_low_edge
     - 3.15
     - 3.15
     - 3.15
     - at most 3.5 GHz
     - +10.0 % (tt)
   * - divider_high_edge
     - 6.05
     - 6.05
     - 6.05
     - at least 5.5 GHz
     - +10.0 % (tt)
   * - divider_swing
     - 480.7
     - 446.7
     - 499.4
     - at least 150 mV
     - +197.8 % (ss)
   * - divider_no_false_count
     - 0.8945
     - 0.8939
     - 0.8963
     - at most 0.98
     - +8.5 % (ff)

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
     - 2.993
     - 2.990
     - 2.011
     - 2.009
     - 4.314
     - 4.310
   * - band 15 at vmid and 25 C (GHz)
     - 8.202
     - 8.105
     - 6.889
     - 6.794
     - 9.377
     - 9.284
   * - Kvco at 25 C (%/V)
     - 147.3
     - 147.4
     - 164.9
     - 165.0
     - 131.6
     - 131.7
   * - least Kvco (%/V)
     - 116.5
     - 116.5
     - 130.0
     - 130.1
     - 103.8
     - 103.9
   * - trim LSB, down (%)
     - 0.0387
     - 0.0387
     - 0.0398
     - 0.0398
     - 0.0359
     - 0.0359
   * - trim LSB, up (%)
     - 0.0313
     - 0.0314
     - 0.0323
     - 0.0323
     - 0.0288
     - 0.0288
   * - pump charge gain
     - 0.6654
     - 0.6475
     - 0.7338
     - 0.6924
     - 0.6027
     - 0.5839
   * - PFD reset (ps)
     - 29.9
     - 32.2
     - 35.7
     - 39.3
     - 26.1
     - 27.7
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
     - 3.0
     - 2.9
     - 3.1
     - 2.9
     - 3.4
     - 3.3

.. list-table:: CPU minutes of each bench run, script and ngspice
   :header-rows: 1

   * - bench
     - tt 0.15 fF
     - tt 0.3 fF
     - ss 0.15 fF
     - ss 0.3 fF
     - ff 0.15 fF
     - ff 0.3 fF
   * - ring
     - 2.6
     - 2.5
     - 2.7
     - 2.6
     - 2.5
     - 2.4
   * - divider
     - 2.3
     - 2.3
     - 2.1
     - 2.1
     - 2.1
     - 2.1
   * - pump
     - 1.1
     - 1.2
     - 1.2
     - 1.2
     - 1.3
     - 1.2
   * - ring_start
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
   * - pfd_reset
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
   * - bias_settle
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
   * - div2_fast
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed

.. End of the tables written by benches/wires.py

Every row holds at 0.3 fF at every corner except one crossing. The widened reset loop and the 12-fin output
stages of the PFD took out both misses of the earlier run below, and the reset pulse now spans 26.1 to 39.3
ps over both loads, with 1.8% of margin at ss and 0.3 fF.

- ``static_offset_fast_high_rc`` reads +2.58 ps at tt with R and C at 1.2 and 0.3 fF, at -40 C and ``vctrl``
  at 0.35 of ``vdd``, against +-2.5 ps. The row itself is judged at ff, where the same R, C and load give
  +2.23 to -2.13 ps, and CI holds it there. The offset spans about 4.4 to 4.9 ps over ``vctrl``,
  temperature, R, C and load, so it has almost no room in its 5 ps window. Three drives of the PFD's ut
  inverter did not give margin (failure notes), and the point stands in the pending list.

The fits move little with the load. Band 15 at ``vmid`` falls by 1.0 to 1.4% and band 0 by under 0.2%, the
pump's charge gain falls by 3 to 6% with the longer reset pulse, and the window trips move by under 1 mV.
``divider_no_false_count`` keeps +8.6% at every corner, which is set by the row (3.5 / 3.9 = 0.897 for a chain
that neither misses nor adds edges) and not by the load.

Earlier run (cbfc0da)
---------------------

The sections below are of the run of cbfc0da, before the PFD's reset loop and output stages were widened.
Two PFD rows missed there: the reset pulse read 42.3 ps at tt and 51.5 ps at ss at 0.3 fF, against at most
40 ps, and the static offset read +2.78 ps at tt and +2.64 ps at ff, against +-2.5 ps.

PFD reset pulse
~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~

At -40 C every point moved up, by 0.25 to 1.46 ps, and most at 0.35 of ``vdd``, where it was already largest:
+1.32 to +2.78 ps at tt, +1.36 to +2.39 ps at ss and +1.74 to +2.64 ps at ff. At 125 C no point moved by more
than 0.42 ps. The longer reset pulse alone does not account for this. With an up and down mismatch of at most
2.1%, 10 ps more overlap moves the balance by about 0.2 ps. The rest is most likely the timing of the output
pairs. The ``upb`` driver has a one-fin pull-up against a two-fin pull-down, and the ``dnb`` driver is of
minimum size, so both are set in whole fins against nodes that now carry twice the wire load. This was not run
down separately. The drivers would have to be set again at 0.3 fF, where the next fin step moves the offset by
about 1 ps (see Loop blocks, section PFD).

Divider
~~~~~~~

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
~~~~~~~~~~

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
