Ring oscillator, band bank and fine trim
========================================

Design
------

The oscillator is four pseudo-differential stages on a shared current-fed supply, vring. Each stage
is two inverters, n(k) driven by n(k+3), with a cross-coupled inverter pair between n(k) and n(k+4).
This is the second cut of the ring. It answers design review findings RV-9 to RV-11, and the first
cut's figures are kept under First cut below.

- Stage inverters are slvt at l=40n with 192 n-fins and 288 p-fins, each device eight instances of
  24 and 36 fins so that threshold offsets average.
- Every inverter reaches vss and vring through a series nmos and pmos with the stage's own fins at
  l=20n. The series devices of the two inverters at the twist (n0 from n3, n4 from n7) are gated by
  pdb and pd, and those of the other six are always on, so delays and loads stay equal.
- The pair devices are two instances of 21 n-fins and 32 p-fins at l=40n, which puts gx at 0.24 of
  the stage's gm (see Latch condition).
- The swing is 0 V to vring, about 0.44 V at tt.

The supply current has three parts. Their sizes below were read from an operating point at tt and
25 C with vctrl at vdd/2 and band 15 on the first drawing of the second cut (transistors, hand run of
3594427), and the quiet supply (below) keeps each part's current:

- a fixed part, 60 fins in 20 instances (0.29 mA),
- a V-to-I from vctrl, a source-degenerated slvt device whose current is mirrored into vring by 32
  instances of 16 fins (0.75 mA),
- the trim DAC output at mid-code (0.70 mA).

Each of these sources is at least 16 instances, because a single device line let one 15 mV draw
move the ring's current by up to about 15% (RV-11). The fixed part and the DAC follow the bias
current, which is 30% low at ss and 33% high at ff, so the bank has to cover mainly the bias spread.
The V-to-I mirror runs at a low current density, because at 40 uA a fin its output left saturation
at the top of the window and the gain there fell by half.

Quiet supply
~~~~~~~~~~~~

Noise current into vring moves the ring's frequency directly, and on the first cut it made 98% of
the random jitter (noise notes). The sources into vring are therefore held by DC nodes only:

- The fixed source's gate comes from a local leg, 40 uA from nbias into an 8-fin pmos diode, through
  160 kOhm and 10 pF to vdd (1.6 us, 1.0 us with R and C at 0.8). The local leg keeps the 10 pF off
  the bias block, which would otherwise have to charge it after power-down. A second leg of the same
  size drives the gate directly while the start-up timer runs, so the fixed source is on within the
  bias block's own start and the ring does not start on the V-to-I alone.
- The trim DAC is made of unit current cells on one filtered gate (Fine trim, below).
- The V-to-I's input side runs at about a fifth of its output current, with four times the input
  fins, a quarter of the degeneration (625 Ohm) and 96 diode fins against the 512 output fins. At a
  given gain the noise of Nvin, Rvdeg and the diode reaches vring in proportion to the mirror ratio,
  and at 21 times it carried about 70% of what the filters left at 10 MHz (noise notes). The V-to-I
  keeps the second cut's gain and its share of the ring current, because both set the loop's
  bandwidth and the band overlap.

A start-up timer (kobring_boot) shorts both filter resistors through transmission gates for about 1
us after pd falls, so the ring's supply is settled when the band search counts, 0.5 us after pd
falls. The DAC's part arrives about 100 ns after pd falls, as its reference current charges the
capacitor, and the ring runs on the V-to-I and the fixed source until then. The timer is a 1 MOhm and 1.5 pF RC held at vdd in power-down. A pd pulse of a few
nanoseconds, as the ring benches use to start the ring, leaves it near vss and the filters in place.

The band bank has one capacitor and one slvt switch per bit on every node: 7, 14, 28 and 56 fF with
8, 16, 32 and 64 switch fins. A capacitor is on while its band bit is low, so band 0 is the
slowest. The unit was doubled with the stage devices, so that the bank keeps the same share of each
node's capacitance. The ring runs faster when cold, so ss at 125 C is the slowest point.

Latch condition
~~~~~~~~~~~~~~~

A ring of four pseudo-differential stages is an even loop, so it also has a common-mode latch
state (n0, n2, n4, n6 at one level and the odd nodes at the other). Linearised at the point where
every node sits at one level, the common-mode mode grows at (gm - gx - g0)/C and the wanted
differential mode at (0.707 gm + gx - g0)/C, so the ring leaves the latch only with gx over
0.146 gm. The first cut's pairs were 1/16 to 1/24 of a stage, under the condition (RV-10).

The plain deck benches/ring_latch.sp (bench ring_latch, row ring_latch_condition at every corner
and both temperature ends) holds the ring bench's circuit with every node tied to n0 by 0 V
sources and sums ``@n.xring.<device>[gm]`` over the stage devices that drive n0 (gm) and the pair
devices that drive n0 (gx). The series devices degenerate the stage, so its own transconductance is
lower than this sum, and the ratio is a floor. Transistors, ``signoff sim`` at 3594427:

=========  =========  =======  ========  ========  =======
Point      Node       vring    gm        gx        gx/gm
=========  =========  =======  ========  ========  =======
tt, -40 C  0.234 V    0.478 V  9.54 mS   2.29 mS   0.240
tt, 125 C  0.194 V    0.369 V  7.08 mS   1.72 mS   0.243
ss, -40 C  0.236 V    0.475 V  6.93 mS   1.65 mS   0.238
ss, 125 C  0.196 V    0.364 V  5.24 mS   1.27 mS   0.242
ff, -40 C  0.233 V    0.482 V  12.88 mS  3.12 mS   0.242
ff, 125 C  0.195 V    0.376 V  9.49 mS   2.32 mS   0.245
=========  =========  =======  ========  ========  =======

We did not give each stage pair its own source, which the review suggested to degenerate the
common-mode gain. With separate pair supplies each pair's supply settles where its mean current
meets its own source, so a difference between the pair sources becomes a difference of stage delay,
while on the shared vring it only moves the frequency. This is reasoned, not run.

Power-down
----------

While pd is high the loop is open. The series devices of the two twist inverters are off, so n0
and n4 are driven only by their preset devices, and the other six inverters carry the two chains
(n0 to n5 to n2 to n7, and n4 to n1 to n6 to n3) into n0..n3 low and n4..n7 high. Every node carries
one preset pull-down and one pull-up, the unused one held off, so no preset device meets a stage
inverter and the loads stay equal. pdb drives about 520 fins of series and switch gates, so its
inverter has 24 fins. With one fin, on an earlier drawing, the series nmos stayed on through the
ring bench's 0.25 ns pd pulse and the ring latched.

The fixed source's gate (pgate) and the V-to-I mirror gate are pulled to vdd. A 128-fin switch in
series with Rvdeg opens Nvin's source, so Nvoff can lift vtoi to vdd (on the first cut Nvin held
vtoi at 0.465 V and the V-to-I still fed vring). Its on-resistance is 6 to 7% of Rvdeg. A four-fin pmos
(Nvsx) then holds the open source at vdd. The trim output is off, because nbias is clamped in power-down.

The plain deck benches/ring_preset.sp (bench ring_preset) holds the state that the IP's full
power-down leaves: pd high on the bias and the ring, band 15, trim at mid-code and every load. Its
operating point with pd high did not converge at -40 C, so it takes the operating point with pd
low, raises pd at 50 ps and reads the nodes at 10 ns. high_share is the least of n4..n7 and
low_share the greatest of n0..n3, each as a share of vring. Rows ring_preset_high (at least 0.9) and
ring_preset_low (at most 0.1) hold at every corner and both temperature ends. Transistors,
``signoff sim`` at 406400e:

=========  =======  ==========  =========  ==============  ========
Point      vring    high_share  low_share  Power-down      Start
                                           current         (ns)
=========  =======  ==========  =========  ==============  ========
tt, -40 C  0.683 V  1.0000      0.00009    0.41 uA         0.015
tt, 125 C  0.297 V  1.0015      0.00163    25.7 uA         0.018
ss, -40 C  0.639 V  1.0000      0.00013    0.37 uA         0.018
ss, 125 C  0.289 V  1.0013      0.00181    18.1 uA         0.021
ff, -40 C  0.717 V  1.0000      0.00009    0.47 uA         0.071
ff, 125 C  0.333 V  1.0012      0.00130    35.4 uA         0.016
=========  =======  ==========  =========  ==============  ========

The power-down current is that of the ring_powerdown deck and the start that of the ring_start deck
(below). The first cut's preset did not hold. Its twist inverters stayed in the loop and fought the
preset devices, and an operating point of the whole IP with pd high at ss and 125 C read the
common-mode latch pattern with 1.53 mA drawn (RV-9). Its power-down current was 46 to 221 uA, mostly
the V-to-I that stayed on and the leakage of its single wide source devices.

Start-up
~~~~~~~~

The plain deck benches/supply_settle.sp holds vring and every ring node at a running ring's level, so
the current into vring is that of the fixed source, the V-to-I and the DAC at mid-code, and starts
from the IP's full power-down with pd falling at 20 ns. search_pct is the current 0.5 us after pd falls,
when the band search counts, against its value as the bypass opens, and drift_pct the current at 4 us
against the same value. Transistors, hand runs of the deck at feab111 (about 70 to 100 s of CPU each):

=========  ==========  =========
Point      search_pct  drift_pct
=========  ==========  =========
tt, -40 C  -0.0008%    -0.137%
tt, 125 C  +0.0092%    -0.603%
ss, -40 C  -0.0062%    -0.133%
ss, 125 C  -0.0336%    -0.534%
ff, -40 C  -0.0023%    -0.103%
ff, 125 C  no figure   no figure
=========  ==========  =========

At ff and 125 C the run stops 2 ns after pd falls with a time step too small at the vctrl source, one of
the kit's gate-current stalls (failure notes, Time step collapsing on logic edges), so that point has
no figure from this deck. An earlier form of the deck, which read the current at 0.95 us in place of
the bypass's opening, ran there and gave +0.149% and -0.61%. The drift comes from leakage through the
filter resistors (failure notes, Leakage through the filter resistors). The deck is not in CI, because
it stalls at that point and costs about 8 CPU-minutes over the six points.

Fine trim
---------

The trim DAC is a segmented current DAC of pmos unit cells, all on one gate vg:

=====================  ========================  ==========================================
Part                   Cell                      Current at tt (DAC sweep, hand run)
=====================  ========================  ==========================================
Unit fin               pmos_lvt, l=200n, 1 fin    0.27 uA
Binary cells bin0..4   4 instances of 1 to 16     1.10, 2.19, 4.38, 8.77, 17.5 uA
                       unit fins
Thermometer groups     4 instances of 32 fins    35.06 uA each (31 groups)
Base                   4 instances of 128 fins   140.3 uA, always on
=====================  ========================  ==========================================

Each cell is steered into iout or into vss by a pair of pmos switches, the one to iout gated by the
line's own inverter. Steering keeps each cell's current flowing, so a code change does not load vg.
Switch fins follow the cell's current (one fin a unit), so every cell sees the same drop. The cells
sit at l=200n for matching and flicker noise.

vg comes from a reference leg, 40 uA from nbias (eight fins at the bias block's 5 uA a fin) into a
diode of 144 unit fins, through 160 kOhm and 10 pF to vdd. No amplifier or gain mirror sits between
a noise source and vring, and the filter keeps the reference's and nbias's noise below about 100
kHz, where the loop suppresses it. The reference current charges the capacitor after power-down
at about 4 V/us, while the start-up timer shorts the resistor. The DAC has no power-down input. A
sensor on nbias pulls the diode node, and through the closed bypass vg, to vdd while nbias is
clamped, which turns off every cell.

At tt and 25 C with iout at 0.44 V the 1023 steps lie within 0.11% of their median (1.096 uA), and
the DAC's current at a code is the sum of its lines to 0.62 uA at code 1023 (hand run of 4f8f22d).
That small departure comes from the cells' gate leakage through the filter resistor, which moves vg
with the drains' levels. Gate and switch leakage through the filter resistors also moves the ring's
supply by 0.1 to 0.6% after the bypass opens (Start-up, above), which the loop takes up on vctrl.

The earlier DAC, a two-stage regulator holding a sum node of resistor branches and a 20 to 35 times
output mirror, is recorded under Trim DAC before the quiet supply.

Testbench
---------

The ring testbench (benches/ring.py) loads every node as in the IP. Each phase has a buffer with its
lane load, each node pair has a tap, taps 0 and 4 clock kobring_div2, and the others drive
kobring_tapload. The bias block is on transistors and vctrl comes through 4 kOhm, the loop filter's resistor (the runs under Results took 5 kOhm, the resistor before the loop was retuned).

- One stepped transient starts from the operating point with pd low. The ring's pd is raised for
  0.25 ns to start it.
- vctrl is held while the band steps: every band at vhi from 15 down, then every band at vlo from 0
  up. A 0.6 ns segment after each vctrl change is discarded, because the V-to-I mirror settles
  slowly.
- Each band segment settles for 60 ps. The frequency of n0 - n4 is then taken over whole periods
  in a gate of 1.5 periods of a floor for that band. The floor has its period linear in the band
  code, from band 0 at vlo to band 15 at a given multiple of that. The floors of each process hold
  at both temperature ends (table below), and at vhi they are raised by 10%, because no band rises
  less than that across the window. Band 15 at vhi and band 0 at vlo, which give f_high_ghz and
  f_low_ghz, keep the gates of the ss floor (0.38 and 0.83 ns), so that they are read as long after
  their vctrl step as before.
- A band that reads under the floor it was gated on would hold fewer than 1.5 periods. The bench
  then says so and runs the transient again with every gate on the ss floor.
- The ring gain is read last, at band 15 and vmid after 1.2 ns of settling, from three segments:
  off, 40 uA into vring, and off. The off frequencies are interpolated to the time of the on
  segment to take out the drift, and a drift across the step larger than the step's own effect
  fails the row. The supply current drifts by about 10% for 2 ns after pd falls, so the gain is
  not read at start-up.
- The trim step is the largest DAC current step over all 1023 code boundaries times the ring
  gain. The currents come from a nested DC sweep with iout held at the vring of the gain's off
  segment.
- The stepped transient runs on the corner's cells with parallel copies of a device merged into one
  device with m (kobring.ngspice.merge_parallel), which takes it from 1,022 devices to 414 with the
  same figures. The buffers are drawn as single-fin instances so that each copy draws its own mismatch in
  the spacing bench. That bench merges them as well, after the draws, into one device that carries the
  mean of its copies' offsets (buffer notes, Phase spacing).
- Gear with a 2 ps largest step, because larger steps stall on the kit's gate-current model.
  After "timestep too small" the run is repeated once at 1.5 ps, and the bench says so.
  ``.options rshunt=1e9`` gives the nodes that only leakage holds a path for the operating point,
  and a nodeset of 0.65 vdd on vring lets it converge at tt and -40 C, where it failed on every
  homotopy without one.
- The table f(band, vctrl) is written to ring_bands.txt in the run folder, and
  benches/plot_tuning.py draws doc/plots/tuning_curves_{tt,ss,ff}.png from such tables.

The floors of the band gates are given below with the lowest reading of band 0 at vlo at each
process (Results). The second cut runs band 0 at vlo at ss and -40 C under the first cut's floor of
1.8 GHz, so the ss and tt floors were lowered with it.

=======  ==============  ===============  =====================
Process  Band 0 at vlo   Band 15 over     Band 0 at vlo, lowest
         (floor)         band 0 (floor)   reading
=======  ==============  ===============  =====================
ss       1.5 GHz         2.2              1.626 GHz
tt       2.25 GHz        2.0              2.436 GHz
ff       3.3 GHz         1.7              3.542 GHz
=======  ==============  ===============  =====================

The start-up time, the preset, the latch condition and the power-down current are single runs, so
they are plain ngspice decks, and signoff runs each at -40 C and 125 C:

- benches/ring_start.sp (bench ring_start) is the first segment of the stepped transient on its own:
  the same loads, band 15, trim at mid-code and vctrl at vdd/2, with pd raised from 50 ps to 0.3 ns,
  run to 1.44 ns. The full swing is the largest magnitude of n0 - n4 after 1 ns. start_ns is the first rising
  zero crossing of n0 - n4 after which every half-cycle peaks at 80% of full swing or more, counted
  from 0.31 ns. A ring that makes fewer than four crossings, or reaches full swing only after 1 ns,
  prints an error line, which voids the run.
- benches/ring_preset.sp and benches/ring_latch.sp are described under Power-down and Latch
  condition.
- benches/ring_powerdown.sp (bench ring_powerdown) runs 300 ns from the operating point with pd high
  on the ring and the bias, without the buffers and taps, which draw nothing from vcore.
  pd_current_ua is the mean vcore current over the last 50 ns, given only if it agrees within 2%
  with the 50 ns before. Otherwise the deck prints an error line. On the first cut this operating
  point failed at several corners and the deck started from zero (uic), which on the second cut
  stopped at its first time point at -40 C.

Results
-------

Ring bench at six points, quiet supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Transistors, schematic with 0.15 fF wire loads, ``signoff sim signoff/kobring.toml ring`` at d6828c4 by hand,
three points at a time. Columns as in the table below it.

=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====
Point      Band 0     Margin   Band 15    Margin   Overlap   Trim    Band 15  Kvco  Trim    Power   CPU
           at vlo     (low)    at vhi     (high)             step    at vmid        range
=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====
tt, -40 C  2.407 GHz  38.3 %   9.665 GHz  93.3 %   67.59 %   0.033%  8.42     146   16.6 %  1.77    187
tt, 125 C  2.607 GHz  33.2 %   8.589 GHz  71.8 %   57.37 %   0.025%  7.84     98    12.6 %  1.97    162
ss, -40 C  1.581 GHz  59.5 %   8.260 GHz  65.2 %   62.22 %   0.036%  7.05     174   18.3 %  1.19    207
ss, 125 C  1.759 GHz  54.9 %   7.406 GHz  48.1 %   49.51 %   0.027%  6.67     117   13.6 %  1.33    175
ff, -40 C  3.537 GHz  9.3 %    10.89 GHz  118 %    75.28 %   0.028%  9.65     126   14.5 %  2.55    164
ff, 125 C  3.737 GHz  4.2 %    9.635 GHz  92.7 %   66.10 %   0.022%  8.88     84    11.3 %  2.85    142
=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====

The same bench at ff and -40 C with R and C at 1.2 of nominal, the crossing where the earlier DAC's
regulator rang, reads an overlap of 56.50% and a trim step of 0.0324% (rows
``ring_band_overlap_fast_high_rc`` and ``trim_step_fast_high_rc``). The power now carries the DAC's whole
current, because the cells that are steered away from vring flow into vss, and the CPU grew with the
DAC's cells and its 43 operating points. The table below is that of the second cut before the quiet
supply.

Ring bench at six points
~~~~~~~~~~~~~~~~~~~~~~~~

Transistors, schematic with 0.15 fF wire loads, ``signoff sim signoff/kobring.toml ring`` at 406400e
with one ngspice thread, and at tt and -40 C at f5631f2, whose nodeset on vring let the operating
point converge there. The margin of ring_low_end is (3.9 GHz - f)/3.9 GHz, that of ring_high_end
(f - 5.0 GHz)/5.0 GHz.

=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====
Point      Band 0     Margin   Band 15    Margin   Overlap   Trim    Band 15  Kvco  Trim    Power   CPU
           at vlo     (low)    at vhi     (high)             step    at vmid        range
=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====
tt, -40 C  2.436 GHz  37.5 %   9.572 GHz  91.4 %   66.59 %   0.032%  8.41     142   15.9 %  1.23    98
tt, 125 C  2.663 GHz  31.7 %   8.615 GHz  72.3 %   56.57 %   0.024%  7.89     96    11.9 %  1.42    104
ss, -40 C  1.626 GHz  58.3 %   8.263 GHz  65.3 %   60.62 %   0.034%  7.05     172   16.9 %  0.82    125
ss, 125 C  1.829 GHz  53.1 %   7.470 GHz  49.4 %   47.62 %   0.026%  6.76     111   12.7 %  0.97    119
ff, -40 C  3.542 GHz  9.2 %    10.71 GHz  114 %    74.30 %   0.031%  9.63     120   15.6 %  1.80    108
ff, 125 C  3.788 GHz  2.9 %    9.637 GHz  92.7 %   65.66 %   0.022%  8.91     82    11.0 %  2.05    88
=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====

Band 15 at vmid is in GHz, Kvco at band 15 in %/V of the vmid frequency, trim range is the half-range,
power is that of the ring and trim at band 15 and vmid in mW, and CPU is the bench's time at that
point in seconds. Against the first cut the ring runs 25 to 40 % faster on band 15 and its gain at
band 15 rises by 11 to 35 %, which the loop's pump current takes up (loop block notes). Band 0 at vlo
at ff and 125 C keeps 2.9 % under 3.9 GHz, less than the 5 % that the plan asked of ff at -40 C,
where it keeps 9.2 %.

First cut
---------

The figures below are those of the first cut of the ring (6-fin pairs, four instances of 24 and 36
fins at l=80n a stage device, no series devices, single-line sources, a 3.5 fF band unit) and are
kept as its record.

Ring bench at six points, first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring bench ran at all six points in the sign-off run of commit 9d853f2 (transistors, schematic with
0.15 fF wire loads). At ss and -40 C that run stopped on the discarded segment after a vctrl step, and the
figures of that point come from a run of the repaired bench by hand (``signoff sim signoff/kobring.toml ring
--corner ss --at temp=-40``). The margin of ring_low_end is (3.9 GHz - f)/3.9 GHz, that of ring_high_end
(f - 5.0 GHz)/5.0 GHz.

=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====
Point      Band 0     Margin   Band 15    Margin   Overlap   Trim    Band 15  Kvco  Trim    Power   CPU
           at vlo     (low)    at vhi     (high)             step    at vmid        range
=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====
tt, -40 C  2.673 GHz  31.5 %   7.754 GHz  55.1 %   68.1 %    0.029%  7.06     106   14.4 %  0.77    700
tt, 125 C  2.696 GHz  30.9 %   6.732 GHz  34.6 %   60.1 %    0.023%  6.28     75    10.8 %  0.85    650
ss, -40 C  1.840 GHz  52.8 %   6.867 GHz  37.3 %   60.0 %    0.031%  6.10     127   15.1 %  0.52    608
ss, 125 C  1.917 GHz  50.8 %   5.975 GHz  19.5 %   48.4 %    0.024%  5.53     85    11.2 %  0.58    636
ff, -40 C  3.685 GHz  5.5 %    8.498 GHz  70.0 %   79.6 %    0.028%  7.82     95    13.7 %  1.11    776
ff, 125 C  3.643 GHz  6.6 %    7.334 GHz  46.7 %   72.0 %    0.022%  6.88     67    10.4 %  1.23    680
=========  =========  =======  =========  =======  ========  ======  =======  ====  ======  ======  ====

Band 15 at vmid is in GHz, Kvco at band 15 in %/V of the vmid frequency, trim range is the half-range, power is that of the ring and
trim at band 15 and vmid in mW, and CPU is the bench's time at that point in seconds. Every point starts
within 0.19 ns of pd falling. Band 15 at vmid stays 10.6% above 5.0 GHz at ss and 125 C, the slowest point.
The trim half-range (9 to 15%) and the drift tracker's use of it are judged by the model, which is not
built yet.

Range at the corners, hand runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures were taken before the testbench was repaired. They come from short
runs of the same loaded ring (buffers with their lane loads, taps, kobring_div2, the six
replicas, the bias block and vctrl through 5 kOhm), all on transistors, with trim at mid-code and
cwire at 0.15 fF. Each run starts from the operating point with Gear, rshunt=1e9 and a largest
step of 1.5 ps (1 ps at ff and -40 C, where 1.5 ps stalled at node vring). The first band is held
for 1.5 ns, which is dropped, and the frequency of n0 - n4 is taken over the next 1 ns from whole
periods. A later band in the same run settles for 0.5 ns before its own 1 ns gate. At every
point, run lo holds vctrl at vlo (0.35 vdd) with bands 0, 14 and 15, and run hi holds vhi
(0.65 vdd) with bands 15 and 14. At ss, run mid holds vmid with band 15.

The margin of ring_low_end is (3.9 GHz - f)/3.9 GHz, and that of ring_high_end is
(f - 5.0 GHz)/5.0 GHz.

=========  ===========  ==========  ===========  ===========  ============  ==============
Point      Band 0 at    Margin,     Band 15 at   Margin,      Band 15 at    Overlap of
           vlo (lo)     low end     vhi (hi)     high end     vmid (mid)    bands 14, 15
=========  ===========  ==========  ===========  ===========  ============  ==============
tt, -40 C  2.628 GHz    32.6 %      7.879 GHz    57.6 %       not run       68.9 %
tt, 125 C  2.683 GHz    31.2 %      6.755 GHz    35.1 %       not run       61.3 %
ss, -40 C  1.819 GHz    53.4 %      6.924 GHz    38.5 %       6.101 GHz     62.4 %
ss, 125 C  1.909 GHz    51.0 %      5.992 GHz    19.8 %       5.553 GHz     49.7 %
ff, -40 C  3.650 GHz    6.4 %       8.672 GHz    73.4 %       not run       82.2 %
ff, 125 C  3.632 GHz    6.9 %       7.376 GHz    47.5 %       not run       73.1 %
=========  ===========  ==========  ===========  ===========  ============  ==============

- The overlap is (f14 at vhi - f15 at vlo) divided by the narrower span of the two bands. It is
  least at ss and 125 C, where Kvco is lowest (band 15 spans 17% of its vmid frequency, 86 %/V,
  against 134 %/V at ss and -40 C). Two more runs at ss and 125 C stepped all 16 bands at vlo
  (0 up) and at vhi (15 down). The overlap falls steadily from 81.8 % (bands 0 and 1) to 49.4 %
  (bands 14 and 15), so the last pair sets the row. Bands 7 and 8 read 69.5 % in separate runs.
  At the other five points only bands 14 and 15 have been run.
- The frequency moves by up to 0.5% between the two halves of a gate, because the mirror nodes
  still settle, and band 0 at ss and -40 C still falls by about 1% a period. The figures hold to
  about 0.5%, and band 0 at ss is far from any limit.
- The trim gain was taken from two runs at band 15 and vmid at ss and 125 C, with and without
  20 uA into vring (5.553 and 5.610 GHz): 0.051% per uA. The DAC sweep with iout at the measured
  vring (0.447 V) gives a largest step of 0.500 uA and a median of 0.457 uA, so the largest trim
  step is 0.026% (limit 0.05%) and the LSB 0.023%. The first sizing read 0.017% and 0.015% with
  the stepped testbench's gain segment, which was read while start-up still drifted, so not all
  of the rise comes from the smaller fixed current.

Stepped testbench on the first sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs used the first sizing (80 fixed fins, a 3.3 fF unit) and the earlier replica.

Two stepped transients were run on transistors. Both stopped in their frequency measurement, at
a segment whose 0.45 ns gate held too few crossings, after the whole transient had been written. Their figures below were then taken from
the written waveforms with the testbench's own functions, with each gate widened to the whole
segment less 0.1 ns, and the DAC sweep and the power-down operating point were run on top. A
testbench with longer gates (0.55 ns, and 1.1 ns for bands 0 to 7) stopped at its operating
point with a timestep error at node vring (e_tt25, tt and 25 C, bias block left on), and the
gates were kept as they were. The testbench has not yet run end to end, and in the sign-off run
it stopped at every point.

- d_tt25 is tt, 0.7 V, 25 C. In this run the bias block's pd was pulsed with the ring's, and the
  bias was still settling during the gain segment, so its ring gain came out negative and it
  gives no trim step.
- d_ss125 is ss, 0.665 V, 125 C, R and C +20%, with the bias block left on.

=========================================  ==========  ==========  ===========================
Figure                                     tt, 25 C    ss, 125 C   Limit or aim
=========================================  ==========  ==========  ===========================
band 0 at vlo (f_low_ghz)                  2.93 GHz    2.09 GHz    at most 3.9 GHz
band 15 at vhi (f_high_ghz)                7.40 GHz    6.11 GHz    at least 5.0 GHz
least overlap of adjacent bands            59.2 %      45.1 %      at least 33.4 %
largest trim step (trim_step_pct)          not taken   0.017 %     at most 0.05 %
band 15 at vmid                            7.01 GHz    5.74 GHz    5.0 GHz or more at ss
Kvco at band 15                            75 %/V      74 %/V      about 80 %/V
Kvco at band 0                             108 %/V     92 %/V
trim LSB                                   not taken   0.015 %
trim half-range                            not taken   7.8 %       about 15 %
ring and trim supply at band 15, vmid      0.86 mW     0.62 mW     1.5 mW at tt
ring and trim current while pd is high     71 uA       103 uA
start-up after pd falls (start_ns)         0.30 ns     0.18 ns
=========================================  ==========  ==========  ===========================

The least overlap is always between bands 14 and 15, where the binary bank's step is largest.
At tt and 25 C the ring reaches 5.0 GHz on band 10 near vctrl = 0.34 V and on band 9 near
0.40 V (interpolated between the window edges). The tuning curves of the sign-off run of a0c22ab are in
doc/plots/tuning_curves_{tt,ss,ff}.png.

The DAC sweep alone, with iout held at 0.45 V, gives a largest step of 1.03 to 1.10 LSB at tt
25 C, ss 125 C, ss -40 C, ff -40 C and ff 125 C.

Phase spacing attempts, first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase_spacing row is not met. In the sign-off run of 10e533f the placed seeds reached 18.6 ps
(seed 12), with spacings that alternate between adjacent phases, and seeds 8, 16, 18 and 19 found
no 5.0 GHz point. We took the alternation as the two halves of the ring drifting apart, because the
cross-coupled pairs are 1/16 of a stage, and tried two stronger pairs. Nothing else in the ring was
changed, so every seed keeps its offsets on the same devices.

The runs are on transistors (schematic) at ss, 0.665 V and 125 C with R and C at 1.2, 0.15 fF wire
loads and the spacing bench's 15 mV offsets, on commit 4f68854 with the pair lines below. The
baseline seeds ran as ``benches/spacing.py --first-seed N --samples 1 --workers 1``. For the two
attempts one nominal band search was run and each seed was then placed in turn with the bench's own
functions (choose_band, place). Band 15 at vhi was taken twice on the nominal ring (no offsets,
trim at mid-code): as one settled run with the spacing bench's loads, and from the ring bench
(``signoff sim signoff/kobring.toml ring --corner ss --at temp=125``). The ring bench figure of the
present ring is that of the sign-off run of 9d853f2.

Attempt 2 sets the pairs to 1/4 of a stage device with the stage's p to n ratio. With the trim at
mid-code no band reaches 5.0 GHz, so the bench stops in its band search before any seed. Its seeds
were run with the trim at full code (1023), where band 15 reads 5.030 GHz at vmid. Attempt 3 halves
the pairs to 1/8 of a stage and runs at mid-code like the row.

=========  ===========  ===========  ===========  ===========  ============
Ring       Nxn0..Nxn7   Nxp0..Nxp7   Band 15 at   Band 15 at   Band 15 at
           (fins)       (fins)       vmid         vhi          vhi, ring
                                                               bench
=========  ===========  ===========  ===========  ===========  ============
Present    6            6            5.566 GHz    5.999 GHz    5.975 GHz
Attempt 2  24           36           4.578 GHz    4.940 GHz    4.921 GHz
Attempt 3  12           18           5.161 GHz    5.565 GHz    5.547 GHz
=========  ===========  ===========  ===========  ===========  ============

With attempt 3 the ring bench meets ring_low_end, ring_high_end, ring_band_overlap and trim_step
at ss and 125 C (band 0 at vlo 1.839 GHz, overlap 50.44 %, trim step 0.0238 %). With attempt 2 the
ring stopped for the whole gate of band 2 at vlo, right after the step from band 1, and ran again
on band 3, so the bench gave no figure. Its band 15 figure was read from the written waveform with
the bench's own gate and frequency functions.

A seed that could not be placed is given with the spacings of its first run, which is on the
nominal band and vctrl. The bench scales them to 5.0 GHz by the measured frequency, so they are off
target and only show the trend. The baseline figures of seeds 16, 18 and 19 are those of the
sign-off run.

====  ==============================  ==============================  ==============================
Seed  Present ring                    Attempt 2, trim 1023            Attempt 3
====  ==============================  ==============================  ==============================
12    band 15, 0.3862 V, 4.987 GHz,   not placed (0.876 of nominal),  does not oscillate
      +18.56 ps                       4.378 GHz, +2.09 ps off target
8     does not oscillate              not placed (0.900 of nominal),  does not oscillate at its
                                      4.501 GHz, +2.35 ps off target  second vctrl (0.4130 V)
16    not placed (0.795 of nominal)   not placed (0.830 of nominal),  not placed (0.797 of nominal),
                                      4.150 GHz, -1.30 ps off target  3.983 GHz, -2.60 ps off target
18    does not oscillate              does not oscillate              does not oscillate
19    does not oscillate              not placed (0.797 of nominal),  not placed (0.777 of nominal),
                                      3.985 GHz, -2.14 ps off target  3.887 GHz, +2.21 ps off target
====  ==============================  ==============================  ==============================

What the runs show:

- Stronger pairs remove the alternating error. Every seed whose spacings were read in either
  attempt shows at most 2.6 ps off target, against 18.6 ps for seed 12 on the present ring.
- The pairs load every node and fight every transition. Pairs at 1/4 of a stage cost 18% of
  frequency and put band 15 at vhi under 5.0 GHz, so attempt 2 fails ring_high_end. At 1/8 of a
  stage the cost is 7%.
- Neither sizing removes the common-mode latch. In every latched run the phase outputs are
  alternately high and low, which is what equal inputs on every buffer give. The latch of the even
  loop stays stable while a pair is weaker than the stage inverter it fights, and seeds 12 and 8
  changed between latching and running from one sizing to the next. Start-up after the bench's
  short pd pulse (high from 25 to 35 ps, low at 50 ps) therefore depends on the offsets and on vctrl
  rather than on the pair size. With the pulse held until 0.3 ns, as in the ring bench (a patched
  copy of the bench at the nominal band and vctrl), seeds 12 and 18 still did not oscillate on
  attempt 3. The bench keeps the bias, and so the trim output, on during the pulse, so the preset
  works against stage inverters that are still supplied. A start from the IP's full power-down
  under mismatch has not been run.
- The unplaced seeds run at 0.78 to 0.90 of the nominal frequency with either sizing, as in the
  sign-off run. The pairs do not change this spread, which the single-instance sources are expected
  to set (see Open issues).

The ring is left as it was. A fix needs the latch taken out at start-up and the frequency spread of
the sources reduced before the pair size can be chosen against the spacing.

Bench time
----------

The ring testbench took 10.7 to 12.9 CPU-minutes a point in the sign-off run of a0c22ab, almost all of
it the stepped transient (1,022 devices at a 2 ps step over 27 ns). With the parallel devices merged it
took 4.1 to 5.0 CPU-minutes a point (signoff sim at each of the six points at 59988be), and every row
figure came out the same to its last printed digit. For CI on two cores we then cut both the ring and
the spacing bench again, and neither drops a row, seed, draw or cycle. The runs below are
``signoff sim`` on two cores of the shared 8-core machine. Where another bench ran on the other cores
at the same time, the CPU time of the same deck rose by about a third, so the time points and the run
counts are the firmer measure.

In the ring bench the stepped transient takes almost all the time (the DAC sweep takes about 3 s), at
one time point about every 2 ps. The gates of the two band sweeps are about three quarters of its
length, so the bench now gates them on the floors of the corner's process (see Testbench). The
transient runs 26.0 ns at ss, 22.1 ns at tt and 19.0 ns at ff, against 26.9 ns at every point before.
The bands still settle for a few periods after each band step and the frequency drifts slowly after
pd falls, so a shorter gate reads a band up to 1.2% off its former figure. The rows moved by less:

=========  ========  ============  ===========  ====  =====  =========  =========  =======  ======
Point      Run       Started       Transient    CPU   Wall   Band 0     Band 15    Overlap  Trim
                                   (time pts)   min   min    at vlo     at vhi              step
=========  ========  ============  ===========  ====  =====  =========  =========  =======  ======
ss, 125 C  a43963c   16:41         13,701       1.90  1.91   1.917 GHz  5.975 GHz  48.37 %  0.0239
ss, 125 C  a43963c   17:30         13,701       2.63  2.66   1.917 GHz  5.975 GHz  48.37 %  0.0239
ss, 125 C  b161c93   17:14         13,275       2.56  2.58   1.918 GHz  5.975 GHz  48.57 %  0.0238
ff, -40 C  a43963c   16:43         13,701       2.20  2.21   3.685 GHz  8.498 GHz  79.56 %  0.0275
ff, -40 C  a43963c   17:33         13,701       2.85  2.88   3.685 GHz  8.498 GHz  79.56 %  0.0275
ff, -40 C  b161c93   17:17         9,775        2.47  2.48   3.694 GHz  8.498 GHz  78.91 %  0.0274
tt, -40 C  b161c93   17:19         11,314       2.74  2.76   2.666 GHz  7.754 GHz  67.49 %  0.0291
tt, 125 C  b161c93   17:22         11,314       2.41  2.43   2.692 GHz  6.732 GHz  59.24 %  0.0228
ss, -40 C  b161c93   17:25         13,275       2.95  2.97   1.846 GHz  6.867 GHz  59.27 %  0.0308
ff, 125 C  b161c93   17:28         9,775        2.20  2.22   3.640 GHz  7.334 GHz  71.74 %  0.0216
=========  ========  ============  ===========  ====  =====  =========  =========  =======  ======

The CPU is the bench's own figure (its ``cpu_s`` before, ``cpu_minutes`` after) and the wall time that
of ``signoff sim`` on cores 6 and 7. The two runs of a43963c at each point show how much the load of
the other cores moves the CPU time of one deck (38% at ss and 125 C, 30% at ff and -40 C). Against the
run of a43963c nearest in time the bench takes 3% less at ss and 125 C and 13% less at ff and -40 C,
and the time points fall by 3% at ss, 17% at tt and 29% at ff. No point fell back to the ss floors.
f_low_ghz moved by at most 0.25% (ff, -40 C), f_high_ghz not at all, the overlap by at most 0.65
points and the trim step by at most 0.0001%. At the other four points the rows are within 0.35%
(frequencies) and 0.9 points (overlap) of the table of six points above.

The spacing bench paragraphs below describe it before this revision, which gave it the IP's loads and a
start from full power-down (buffer notes, Phase spacing). In the spacing bench each run took about 21 s
of CPU, about 7 s of it the operating point with its gmin stepping, and the figures depend on the exact run sequence of each seed. The run of a43963c made 59
runs, five of them for the nominal band (one twice as long), and the seeds that were not placed took
only one or two runs each. So the bench keeps every run that decides a figure, and we took out the
rest:

- The nominal band search runs band 15 first and guesses the band from a period spread of 2.6 between
  bands 0 and 15 at vmid (5.5655 and 2.1450 GHz in the run of a43963c). It needs four runs (bands 15,
  13 and 14 at vmid, band 14 at vlo) and no longer runs band 0, whose run is twice as long.
- A seed that has drifted once starts its later runs at the lead that settled it. Seeds 11 and 12
  drifted at each of their band 15 voltages, so each now takes one run less.
- A seed gets at most 8 runs (the placed seeds take 2 to 5) and two band moves past its predicted band.
  Every seed's run count and the reason for each seed that is not placed are printed, with the total
  as ``runs``.
- The bench runs up to four seeds at once, but no more than half the cores (``ngspice.workers(4)``).

Bands 0 to 12 at vmid are now extended from bands 13 and 14 instead of interpolated from band 0.
Seeds 2 and 6 move to band 12, so their search changed (seed 2 from -5.821 to -5.798 ps in one run
more, seed 6 from +4.634 to +4.585 ps). Every other seed gave the same band, vctrl and spacings to
the last printed digit. The row still misses at 18.6 ps (seed 12), and seeds 8, 18 and 19 (no oscillation at the
nominal vctrl) and 16 (0.795 of the nominal frequency) are still not placed.

=========  =======  =======  ======  =====  =====  ==========================================
Run        Started  Workers  Runs    CPU    Wall   Note
                                     min    min
=========  =======  =======  ======  =====  =====  ==========================================
a43963c    16:45    4        5 + 54  19.9   10.96
b161c93    17:00    2        4 + 53  21.6   12.11
a43963c    17:35    4        5 + 54  21.7   12.31  unit tests on the same cores for 4 minutes
b161c93    17:47    2        4 + 53  20.5   11.17
=========  =======  =======  ======  =====  =====  ==========================================

The runs are those of the nominal band and of the seeds (the bench's ``runs`` figure counts the
latter). Each run gave the same figures as the other run of its commit, seed for seed. The 5% fewer
runs are within the spread of the CPU time under load, so the spacing bench is about as long as
before. Its time goes into the placed seeds, whose runs all decide their figures.

Second cut, runs before it landed
---------------------------------

The second cut was first drawn on a branch that was never merged, and its netlist was lost with it.
It was drawn again from these notes (Design), and the ring bench, ring_preset and the latch condition
gave the same figures to within 0.5 % (ss and 125 C: band 0 at vlo 1.829 GHz against 1.829, band 15
at vhi 7.470 against 7.462, overlap 47.62 against 47.96 %, gx/gm 0.242 against 0.242). The runs of the
first drawing that held its landing back are kept here, with what became of them (figures are
transistors, schematic, 0.15 fF wire loads).

- Spacing bench (06e51d8, ss, 125 C, R and C at 1.2): every seed started at full swing from full
  power-down and all 20 were placed, on bands 11 to 14. The spacings no longer alternate. The worst
  error was 4.685 ps (seed 20), the standard deviation 1.42 ps and the largest mean error 0.47 ps, in
  76 runs and 84.1 CPU-minutes, three workers on a shared machine.
- Loop bench at tt (27748f0): it locked, with power 2.61 mW, but model_agreement read 94.29 %,
  because the ten-cycle check started every node but n0, n4 and vctrl from the operating point of a
  ring that is not running (RV-13). Started from the running ring's node voltages (a branch, f4446dc)
  agreement read 2.62 %, but at ss and ff the preset's operating point failed at some search points
  and its fallback start left a drift of 0.21 % over 50 ns, so that bench did not finish there. The
  check now starts from every node of the last time point of a free run at the preset, and the bench
  finished at tt, ss and ff (model_agreement 1.20, 0.84 and 2.21 %, free-run drift 0.0024, 0.0029 and
  0.0005 %, 18.8, 17.5 and 21.3 CPU-minutes a corner, 74911f0 and 41eaca1, with the 5 kOhm filter).
- Model bench (6ee54a1): the fits raised the ring's gain by 29 to 40 % (k1 166 %/V at ss and 25 C
  against 120), so bandwidth_high read 22.12 MHz at ss and 20.02 MHz at tt against at most 20. This
  was the miss that stopped the landing, and the pump unit current is now set for the second cut's
  gain. random_jitter read 10.34, 10.09 and 9.17 ps at tt, ss and ff.
- The thermal ramps stepped no trim, because the second cut barely drifts with temperature at fixed
  codes (the tt fit's scale is 1.0025 cold and 0.9968 hot). The logic bench's tracker_direction case
  failed on the tt fit, but not because of the flat drift: the case stepped a detune of -20.7 % in
  10 ns, the loop lost lock 0.10 us later, and the tracker steps only while locked. Its detune is now
  ramped in over 1 us from a lock point solved from the fit (logic notes).
- Spacing bench on this drawing (ss, 125 C, R and C at 1.2): at fdf1eb1 every seed was placed and
  none latched, worst 3.324 ps, standard deviation 1.387 ps, largest mean 0.347 ps, in 67 runs and 59.6
  CPU-minutes. Over the same seeds the ring's devices alone give 2.094, 0.729 and 0.267 ps and the
  buffers and taps alone 3.119, 1.001 and 0.394 ps (bench with merged copies, fe1a6e5). Stage and series
  devices as 32 instances of the same fins took the standard deviation to 1.134 ps (4e01025), but that
  split stalls ring_preset at ff and -40 C and is not kept (buffer notes, Results).
- ``make ring-start-mismatch`` on this drawing (3f344d6, same circuits as 2bb6230) judged 8 of 20 seeds at
  ff and -40 C and 6 of 20 at tt, every one at full swing after full power-down. For the others the
  operating point in full power-down failed at both shunts and the transient stopped at node vctrl at
  its first time point or within 70 ps, so the run has no figure (``signoff/pending``). At ss the
  spacing bench judged all 20.
- An earlier state, with the power-down changes on the first cut's sizes, started every seed at full
  swing at ss and 125 C, but its band 15 ran at 4.62 GHz at vmid and 4.89 GHz at vhi, so no seed was
  placed. Its start at ff and -40 C latched 8 of 20 seeds.

Open issues
-----------

- The ring leaves power-down in the common-mode latch pattern (see Power-down), and under 15 mV of
  mismatch at ss and 125 C seeds do not reach full swing after the IP's full power-down (spacing
  bench, ring_start_mismatch). The cross-coupled pairs are under the latch condition, and the fixed
  source, V-to-I mirror and trim output are single instances that move the frequency by -20% to +5%.
  The second cut answers these and is not landed (see Second cut, not landed).
- Kvco at band 15 reaches 127 %/V at ss and -40 C. The loop bandwidth has not been rechecked
  with the present ring.
- The power-down current (46 to 221 uA) is mostly the leakage of the wide lvt source mirrors.

Trim DAC before the quiet supply
--------------------------------

The first cut and the first drawing of the second cut had the trim DAC below.

The trim DAC takes its reference from nbias: 5 uA through a 30 kOhm resistor sets vset, 0.15 V
at tt. A two-stage amplifier holds the sum node at vset by driving the pmos that sources the DAC
current, compensated by a 300 fF Miller capacitor. At ff and -40 C with R and C at 1.2 this loop rings
at about 170 MHz (Crossing corners, section Ring), which is open. Four branches (37.5 kOhm) are always on, the 31 thermometer branches are 150 kOhm each,
and the five binary bits are binary-weighted resistors from 300 kOhm to 4.8 MOhm. Every branch
returns to vss through an rvt switch at l=40n whose on-resistance is under 1% of the branch. Copies
of the sum-node pmos, 35 times wider in all and drawn as 16 instances, drive iout into vring (20
times in one device line on the first cut).

The DAC has no power-down input. nbias is clamped to vss while the IP is powered down, and a
sensor on nbias then pulls the regulator output to vdd, which turns off the output mirror.

Four changes brought the largest step from 1.88 LSB to about 1.1 LSB:

- The binary bits were an R-2R ladder whose 2R legs were steered between the sum node and a dump
  node held by a second amplifier. A leg's current depends on the difference of the two node
  voltages, and the sensitivity doubles at every bit down the ladder (16 times at the LSB), so a
  few millivolts of offset made the carries into bin4 and into a new thermometer branch 1.88 LSB.
  The binary-weighted branches see only the sum node.
- A single-stage amplifier could not raise its output above about 0.5 V, so at the low codes
  the sum node sat up to 10 mV above vset (ff, -40 C) and the transfer curve bent (first steps
  1.7 LSB, last 0.8 LSB at ss and 125 C). The second stage lets the output reach nearly vdd. Its
  first sizing had too weak an nmos, and at ss and 125 C the sum node fell 40 to 80 mV below
  vset.
- The base branches keep the regulator and the output mirror away from zero current.
- lvt switches at l=20n leaked enough at 125 C to make the carry into bin4 1.7 LSB.

