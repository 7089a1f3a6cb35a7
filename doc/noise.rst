Loop transfer and noise budget
==============================

Loop transfer
-------------

Bandwidth and peaking come from a phase-domain AC deck built from a corner's fit
(``kobring/loopgain.py``). Every case is one subcircuit instance in a single ngspice run, driven by one
reference phase source:

- the pump is a transconductance of Icp x charge_gain / 2 pi on the phase error, with
  Icp = N x unit_a x (1 + slope_per_v x (vctrl - vdd/2)) taken at vctrl = vdd/2,
- the filter is the fit's R, C1 and C2 times the case's spread,
- the oscillator is an integrator 2 pi Kvco / s with Kvco = f_mode x k1(T), k1 quadratic in T through
  the fit's three temperatures,
- the divider is 1/N,
- the PFD's half-period sampling delay (2 ns) is a second-order Pade all-pass, built as a series RLC
  whose resistor voltage is subtracted twice from the input.

The bandwidth is the half-power frequency of the closed-loop jitter transfer and the peaking its
largest gain, read from 400 points a decade between 10 kHz and 1 GHz. The cases are the three modes
(N = 16, 18, 20 at 4.0, 4.5 and 5.0 GHz), R at 0.8, 1.0 and 1.2 and C1 with C2 at 0.8, 1.0 and 1.2 of
the fit's values, and Kvco at -40, 25 and 125 C, 81 in all. Note that the fit's R and C already carry
the corner's rscale and cscale, and that the pump current is held while R moves, although the V/R
leg makes Icp follow 1/R. Both make the range wider than the circuit's.

The deck agrees with a closed-form evaluation of the same transfer to 1e-6 (test case of the plan's
nominal loop: 50 uA, 5 kOhm, 80 pF, 1 pF, 4 GHz/V, N = 20), which gives a crossover of 7.7 MHz,
a bandwidth of 12.08 MHz and 0.38 dB of peaking.

Noise budget
------------

The random jitter is an estimate from simulated sensitivities and device noise (``kobring/noise.py``).
ngspice has no periodic noise analysis and its devices are silent in transient, so no transient run
gives random jitter. Each source is shaped by the loop with the same equations as the AC deck, at the
corner's temperature and the fit's own R and C, and the sum is integrated from 100 kHz to 100 MHz.
The worst of the three modes is reported.

Sources:

- Ring nodes. One transient holds two copies of the ring, its band bank, trim DAC and bias. The first
  takes 20 charge kicks of 0.5 fC on n0, and the second runs untouched, so the start-up drift of both
  cancels in the difference of their edges. The kicks are 4.6 cycles apart, so that their phases spread
  over the cycle, with the cycle planned at 0.95 of the band's fitted frequency at the corner's
  temperature. The step in the difference across each kick gives the impulse sensitivity function (rad/C).
  ``.noise`` with every ring node and vring held at 16 bias points over one cycle gives the noise
  current into n0. The white floor is folded by the whole ISF and the flicker part by its mean, and
  the eight nodes add.
- Ring supply. The noise current into the held vring at the same bias points, times the ring's
  frequency gain for current into vring. That gain comes from a 40 uA step into vring of the kicked
  copy at the end of the same transient, against the untouched copy.
- Pump. ``.noise`` of the output current with up and down both on (20 units, vctrl at vdd/2), weighted
  by the share of the reference period that the reset pulse and the static offset take.
- Filter resistor, 4kTR in series with R.
- Reference, an assumed floor of -150 dBc/Hz at 250 MHz.
- Divider, an assumed floor of -150 dBc/Hz at its 250 MHz output. The counter was not simulated for
  noise.

The transistor runs take the cells with parallel devices merged into one device with m
(``kobring.ngspice.merged_cells``), which carries the same currents, charges and noise. At tt the
``.noise`` spectra of the merged and the drawn netlist agreed to 1e-7. Before fa429ea the kicks were planned
on 0.8 of 4.0 GHz, which made the transient a fifth longer. With the tt fit of the model bench at a43963c,
the two changes moved the estimate from 10.847 to 10.833 ps and cut the CPU of the transistor runs from
120 to 85 s (hand run of ``kobring/noise.py`` at fa429ea against the model bench's own runs at a43963c).
The ring's ``.noise`` deck goes straight to gmin stepping (``noopiter``), because Newton from zero never
converged at a bias point. At tt its spectra agreed with those of the default to 1e-7, for a fifth less CPU.

Assumptions that limit the estimate:

- The kit's model cards carry no noise parameters, so BSIM-CMG's default noise applies, and flicker
  noise above all is only as good as those defaults.
- The cards set kt1 = 0, so the threshold has no temperature slope.
- The ring's buffer and tap inputs are a 4.6 fF capacitor a node, because their transistors would
  cost about six times the ring's own time. The band is the fit's nearest to 5.0 GHz at vdd/2 and the
  corner's temperature, and the ring's phase noise is scaled to each mode's frequency by its square.
  The other modes run on slower bands, which this scaling does not see.
- A stage PMOS's channel noise reaches both n0 and vring, and the two paths are added as if
  independent.
- The reset pulse shares the pump's flicker noise by its duty, not its square.

Reference spur
--------------

The spur is an estimate of the ripple that the pump's mismatch puts on vctrl. In lock the net charge
of a cycle is zero, so the weaker side stays on alone for the mismatch's share of the reset pulse, and
the pulse then carries the difference. The fundamental of that current at 250 MHz passes through the
filter impedance and frequency-modulates the ring (sideband = Kvco x ripple / 2 fref). Charge injection,
leakage and the dummy branch are not included.

The mismatch is the fit's own, of the nominal devices, moved away from zero by three sigmas of the up and
down mismatch at vmid over the 20 seeds of ``make pump-mismatch`` at the same corner. That run writes
``tests/cases/pump_mismatch.json`` with a digest of the bias, PFD and pump netlists and of the benches that
draw the seeds. The model bench leaves the spur without a figure when the record is stale or lacks its
corner, and ``make test`` fails on a stale record. With the record of the circuits of 3893523, the committed
fits give -77.7, -79.3 and -80.1 dBc at tt, ss and ff (5.0 GHz mode, model), against -152.9, -125.2 and
-165.5 dBc for the nominal devices alone.

Results
-------

The fits are those of the fit bench at tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20%) and ff
(0.735 V, -40 C, R and C -20%). Kvco runs at each corner's three temperatures in every case.

Loop transfer from the AC deck (``python3 kobring/loopgain.py FIT``), about 1.2 s of CPU a corner. The
cases take R and C each at 0.8, 1.0 and 1.2 of nominal (5 kOhm, 80 pF, 1 pF), whatever the corner's own
rscale and cscale, and the pump current follows 1/R, because the pump's reference is a V/R leg on a
resistor of the filter's kind. Kvco is taken at each of the fit's three temperatures. Hand runs on the
committed fits:

======  ==========  ==========  ========
Corner  Least bw    Most bw     Peaking
======  ==========  ==========  ========
tt      6.11 MHz    14.13 MHz   0.84 dB
ss      6.48 MHz    15.26 MHz   0.81 dB
ff      5.76 MHz    13.29 MHz   0.88 dB
======  ==========  ==========  ========

The least bandwidth is in the 4.0 GHz mode with Kvco at 125 C, the most in the 5.0 GHz mode with Kvco at
-40 C, and the greatest peaking in the 4.0 GHz mode with R and C at 0.8 and Kvco at 125 C. An earlier form
of the cases took the spread on top of the corner's own R and C and held the pump current when R moved, and
read a least bandwidth of 4.6 to 4.9 MHz, which counted the passive spread twice.

Noise budget (``python3 kobring/noise.py FIT`` with the corner's environment). The ring and pump
sources come from transistor runs at the corner (schematic), and the loop shaping and the spur from
the fit (model). CPU is that of the ISF transient and of the ``.noise`` runs. The first table is the
design before the supply filters (see below):

======  ==============  =========  ===========  ================================  ===========  ==========
Corner  Ring run        rj (est.)  Worst mode   Shares                            Spur (est.)  CPU
======  ==============  =========  ===========  ================================  ===========  ==========
tt      band 11, 5.103  10.85 ps   4.0 GHz      supply 98.3%, ring 0.9%,          -126 dBc     247 s, 34 s
        GHz                                     resistor 0.6%, pump 0.1%
ss      band 14, 4.986  10.33 ps   4.0 GHz      supply 97.2%, ring 1.7%,          -121 dBc     219 s, 26 s
        GHz                                     resistor 0.8%, pump 0.2%
ff      band 5, 5.104   10.00 ps   4.0 GHz      supply 98.7%, ring 0.7%,          -132 dBc     264 s, 34 s
        GHz                                     resistor 0.5%, pump 0.1%
======  ==============  =========  ===========  ================================  ===========  ==========

The reference and divider shares are under 0.05%. In the 5.0 GHz mode the estimate is 9.94 ps at tt,
9.37 ps at ss and 9.10 ps at ff. The 4.0 GHz mode is the worst because its loop gain is the lowest.
The spur is worst in the 5.0 GHz mode at every corner. Without the supply filters every corner
missed the specification's 5 ps by a factor of two.

Quiet supply
~~~~~~~~~~~~

The second cut of the ring first kept the first cut's trim DAC, with its output at 35 times the DAC
current, and the model bench's estimate read 11.0 ps at tt, 10.9 ps at ss and 53.0 ps at ff (model
bench at 3d265e5). The ff figure was not the circuit's. One of its sixteen bias points had an operating
point that ran away (failure notes, A noise bias point whose operating point ran away), and the noise
deck now moves such a point by half a millivolt and says so.

The quiet supply (ring notes) puts only DC on the gates of the sources into vring: the trim DAC is unit
cells on a gate behind 160 kOhm and 10 pF, the fixed source's gate is filtered the same way from a local
leg of nbias, and the V-to-I's input runs at a fifth of its output. Noise current into vring at one bias
point (tt, the first of the sixteen, vctrl grounded for AC, hand ``.noise`` runs at feab111), with single
nodes grounded for AC to find the sources:

=====================================  =========  =========  =========  =========  =========
Design, node grounded                  100 kHz    1 MHz      3.2 MHz    10 MHz     100 MHz
=====================================  =========  =========  =========  =========  =========
first cut, no filter                   n/a        7.3e-20    5.7e-20    5.4e-20    1.3e-19
unit cells, V-to-I at 21 times         n/a        1.1e-20    n/a        5.6e-21    5.5e-21
quiet supply                           5.0e-19    7.7e-21    3.1e-21    2.6e-21    2.5e-21
quiet supply, V-to-I gate grounded     4.9e-19    6.6e-21    2.0e-21    1.6e-21    1.5e-21
quiet supply, DAC gate grounded        3.7e-20    3.0e-21    2.6e-21    2.5e-21    2.5e-21
quiet supply, all three gates          2.4e-21    1.6e-21    1.5e-21    1.5e-21    1.5e-21
=====================================  =========  =========  =========  =========  =========

The figures are in A^2/Hz. Below 1 MHz the filtered gates still pass their resistors' and references'
noise, mostly from the DAC's gate, and the loop suppresses it there. Above 3 MHz what is left is about
1.5e-21 A^2/Hz from the source devices' own channels, with the V-to-I's input path next. Grounding the
V-to-I gate on the design with the mirror at 21 times took 5.6e-21 to 1.6e-21 at 10 MHz, which led to
the lower ratio.

The budget with the quiet supply (hand runs of ``kobring/noise.py`` at d6828c4 with the fits made on that
circuit, transistor runs at each corner; the fit sets the loop shaping and the band of the ring run):

======  ===============  =========  ===========  =====================================  ===========  =====
Corner  Ring run         rj (est.)  Worst mode   Shares                                 Spur (est.)  CPU
======  ===============  =========  ===========  =====================================  ===========  =====
tt      band 9, 4.871    2.23 ps    4.0 GHz      supply 60.7%, resistor 19.0%,          -123.7 dBc   189 s
        GHz                                      ring 16.2%, pump 3.8%
ss      band 13, 5.189   2.44 ps    4.0 GHz      supply 52.5%, ring 25.0%,              -114.3 dBc   169 s
        GHz                                      resistor 19.2%, pump 3.1%
ff      band 4, 5.109    2.19 ps    4.0 GHz      supply 67.5%, resistor 16.3%,          -133.2 dBc   215 s
        GHz                                      ring 11.4%, pump 4.4%
======  ===============  =========  ===========  =====================================  ===========  =====

Every corner meets the specification's 5 ps with about half of it to spare, and the goal of 2 ps is
not quite reached. The supply still carries half or more, now from the filters' pass band below 1 MHz
and the source devices' own noise. Against the first attempt of the unit cells, with the V-to-I at 21
times, the estimate fell from 2.60 to 2.17 ps at tt (hand runs at 4f8f22d and feab111, both with the fits
of 3c3f2a4). The model
bench's own budget at each corner of the sign-off run gives the figures of record (README).

.. image:: plots/phase_noise.png

The plot is drawn by ``make phase-noise-plot`` from the committed tt fit, with the ring and pump sources
from transistor runs of the same revision (tt, 5.0 GHz mode). It was last drawn with the quiet supply.

First cut without filters
~~~~~~~~~~~~~~~~~~~~~~~~~

Without the filters the noise current into vring was 6e-20 to 7e-20 A^2/Hz from 1 to 30 MHz with a
peak of 1.3e-19 A^2/Hz near 100 MHz, almost the same at every bias point, so it did not come from the
stages. In hand ``.noise`` runs at one bias point (tt, without the 4.6 fF node loads) we grounded
single nodes for AC. The trim DAC's output gate (``outA`` in kobring_trim) carried about 87% of that
noise power at 1 MHz and 95% at 100 MHz, and ``nbias`` and ``pbias`` most of the rest. The DAC
mirrors the small regulated source behind ``outA`` twenty times into vring, and its amplifier peaks
near 100 MHz.

Supply filters on the first cut (tried, taken out)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filters below brought the estimate under 5 ps at every corner, but they are not in this revision. With
8 pF, the model bench of the sign-off run of dfc6318 estimated 3.45, 3.26 and 3.78 ps at tt, ss and ff,
and the same run's loop bench failed at tt: the ten-cycle transistor check went from -19.5 to +4.1 ps,
its error changing up to 1.35 times as fast as the settling run's (which ended at -2.5 ps after ten cycles
and settled at -0.5 ps), so it crossed zero and the correction check failed (agreement 33.3%, locked 0).
Without the filters the same check ended at -2.3 ps. The cause was not run down. The check starts from the
operating point with the ring already in lock while the filters' nodes move over hundreds of nanoseconds,
and the preset's short free runs, which set the settling run's gain and frequency, may not see the ring
that the check sees. Taking the filters back in needs that settled first, for example with the start-up
bypass held on during the preset and the check. The circuit as described here is that of commits 58bed1e to
dfc6318.

The output mirror of the trim DAC and the ring's fixed source took their gates through RC
low-passes of 40 kOhm and 8 pF to vdd, with a corner of 500 kHz The first cut had 4 pF (1 MHz), and the runs below name which was used. The loop suppresses the oscillator's own noise below its bandwidth of 6 to 15 MHz, so the
band from about 3 to 100 MHz counts most, and the filters cut it by 10 dB at 3 MHz and more above.
The DAC's filter also takes out the noise of nbias, which reaches outA through the DAC's reference
leg. The time constant would hold the ring off its settled frequency when the band search counts it,
0.5 us after pd falls, so each filter is bypassed for the first 260 ns after power-down (below). A
trim step reaches the ring through the DAC's filter, so the tracker's steps, one every 64 ns at most,
arrive smoothed over about 320 ns.

The same kind of one-point probe as above (tt, vring and the ring nodes held, vctrl grounded for AC,
runs probe/base, probe/filt and probe/filt2) gives the noise current into vring in A^2/Hz:

=====================  =========  =========  =========  =========
Design                 1 MHz      3.2 MHz    10 MHz     100 MHz
=====================  =========  =========  =========  =========
no filter              7.3e-20    5.7e-20    5.4e-20    1.3e-19
DAC filter             5.1e-20    1.3e-20    6.7e-21    6.3e-21
DAC and pbias filters  4.4e-20    7.9e-21    2.4e-21    1.8e-21
=====================  =========  =========  =========  =========

With the DAC's filter alone the floor above 10 MHz came from pgate, and grounding pgate for AC took
it from 6.4e-21 to 1.3e-21 A^2/Hz, which led to the second filter. The filter resistors' own noise is
about a fifth of what is left at 1 MHz and a seventh at 3.2 MHz (probe with the DAC's resistor made
noiseless). Below the corner the supply noise passes the filters, and only the loop's suppression
keeps it down there.

The budget at tt, one attempt after another (the figure is the estimate in the worst mode,
4.0 GHz), and then ss and ff with both filters. CPU is the script's total:

=========  ===========================  ==================  ==========  ===========================  =====
Corner     Design                       Run                 rj (est.)   Shares                       CPU
=========  ===========================  ==================  ==========  ===========================  =====
tt         no filter                    noise_tt_before     10.85 ps    supply 98.3%, ring 0.9%      279 s
tt         DAC filter                   noise_tt_filter     5.39 ps     supply 93.3%, ring 3.6%,     240 s
                                                                        resistor 2.4%
tt         DAC and pbias filters        noise_tt_both       4.50 ps     supply 90.5%, ring 5.1%,     266 s
                                                                        resistor 3.4%
tt         both, with their bypass      noise_tt_bypass     4.50 ps     supply 90.5%, ring 5.1%,     326 s
                                                                        resistor 3.4%
ss         DAC and pbias filters        noise_ss_both       4.11 ps     supply 83.9%, ring 10.4%,    267 s
                                                                        resistor 4.6%
ff         DAC and pbias filters        noise_ff_both       5.00 ps     supply 94.0%, ring 2.7%,     325 s
                                                                        resistor 2.4%
=========  ===========================  ==================  ==========  ===========================  =====

With both filters the 5.0 GHz mode reads 3.77 ps at tt, 3.49 ps at ss and 4.15 ps at ff. The ring
runs used band 11 at 5.103 GHz (tt), band 14 at 4.973 GHz (ss) and band 5 at 5.103 GHz (ff). tt and
ss are under the specification's 5 ps, and ff reads 4.999 ps, at the limit, because its R and C are
20% low and the filters' corner rises to 1.6 MHz. The estimate has no margin at ff, so the row is
not met. The supply path still carries most of the noise, now from the filter resistors, the mirrors'
own channels and what passes the filters near 1 to 3 MHz. The spur does not depend on the filters.
The ss and ff runs were made before the bypass below was added.

A third attempt doubled both capacitors to 8 pF (corner 500 kHz), which takes in the noise that peaked
near 0.5 MHz. At ff, the corner that missed, the estimate falls to 3.77 ps in the worst mode (run
lead_ff_c8, the ff fit, with the bypass), and with 16 pF to 2.91 ps (lead_ff_c16, not kept, because the
tracker's steps would then take 640 ns to arrive). The design keeps 8 pF. The model bench's own noise
budget at each corner of the sign-off run gives the figures of record.

The filters slow the ring's supply after power-down. A deck of the bias, the trim DAC and the ring
(transistors, tt, ring nodes and vring held at one bias point, filter and timer capacitors started at
vdd as after power-down) gives the ring supply current against its settled value, converted to
frequency with the ring run's gain of 0.047 %/uA (runs settle/base, settle/dac_only, settle/both and
settle/bypass, under 40 s of CPU each). The run without filters started in power-down, with pd
falling 100 ns in:

==================================  ===========  ===========  ===========  ===========
Design                              0.3 us       0.5 us       0.7 us       1.0 us
==================================  ===========  ===========  ===========  ===========
no filter                           0.00%        0.00%        0.00%        0.00%
DAC filter                          -9.3%        -3.1%        -0.9%        -0.15%
DAC and pbias filters               -22%         -9.7%        -3.7%        -0.8%
both filters with their bypass      -0.34%       -0.12%       -0.04%       -0.01%
==================================  ===========  ===========  ===========  ===========

Without the bypass the ring was still 10% slow when the band search starts, and the search would
likely have chosen a band that is too fast. The diodes across the resistors helped little, because
the bias core and the DAC's regulator must supply the capacitors' charge, and 32 fins in place of 4
only moved the 0.5 us figure from -9.7% to -8.9%. The timed bypass (described in the ring notes of those commits) fixed this.
It is off in normal operation, and the one-point probe reads the same noise current with it to 0.1%.

After a trim step the supply reaches 30% of the LSB in 64 ns, 53% in 128 ns and 96% in 512 ns, so a
tracker step is complete by the next dwell only to a third. We have not run the tracker against this
lag. A step is 0.03% and the window 210 mV wide, so a few extra steps would stay well inside it.
