Loop model fit
==============

Design
------

The loop model takes the ring, pump, PFD, window comparators and filter from a fit of short transistor
decks at the corner (``benches/fit.py``). The fit is a JSON file in SI units, and ``kobring/fit.py`` reads
and checks it. The ring is

   f = f25 x scale_b(T) x (1 + k1(T) dv + k2(T) dv^2),   dv = vctrl - vdd/2

where f25 is the band's frequency at 25 C, vdd/2 and trim 512, and k1 and k2 are interpolated quadratically
in temperature through -40, 25 and 125 C. Each band b has its own temperature scale scale_b: bands 0, 8 and
15 are fitted, each quadratic in temperature through its three points, and a band between them lies on the
line in the band code between its two neighbours among them (``band_scale`` in ``kobring/fit.py``). Trim moves f by trim_lsb_down per code below 512 and
trim_lsb_up per code above. The pump is Icp(v) = N x unit_a x (1 + slope_per_v (v - vdd/2)).

==================  ==========================================================================
Entry               Taken from
==================  ==========================================================================
ring.band_hz        every band at vdd/2, trim 512, 25 C, with the ring's loads
ring.scale, k1, k2  the reference band at 0.35, 0.5 and 0.65 of vdd at -40, 25 and 125 C
ring.band_scales    bands 0, 8 and 15 (ring.scale_bands) at vdd/2 and trim 512 at -40, 25 and 125 C,
                    without the loads, each over its own 25 C frequency
ring.trim_lsb_*     the reference band at vdd/2 and 25 C with trim codes 0, 512 and 1023
pump.unit_a         mean of up and down at vdd/2 from a DC sweep at icp = 20, over 20
pump.slope_per_v    slope of a line through that mean across vdd/2 +- 0.15 vdd, over the mean at vdd/2
pump.mismatch       (up - down) / mean at vdd/2
pump.charge_gain    slope of the net charge of one cycle at 0, 5, 10 and 20 ps of skew, over Icp
pump.offset_s       skew of zero net charge, between the two skews that bracket it (-5 and 0 ps)
pump.rscale_ends    the R ends of the loop cases, 0.8 and 1.2 of nominal
pump.unit_a_ends    unit_a from the same sweep with every resistor at each R end
pfd.reset_s         overlap of up and dn at vdd/2 with the inputs in phase
window              vctrl at which win_hi and win_lo set and clear on a slow ramp (below)
filter              4 kOhm, 80 pF and 1 pF times rscale and cscale
==================  ==========================================================================

The reference band is the band nearest 5.0 GHz in band_hz. The pump, PFD and window decks are those of the
pump bench, run at the corner's own temperature. The window deck leaves out the pump bench's excursion of
vctrl to vdd and its tail at 0 V, so its ramp turns at 0.72 vdd, about 20 ns after win_hi has set, and ends
with the last slow segment at 250 ns. Against the pump bench's ramp, no trip point moved by more than 2 uV at
tt, ss and ff (hand runs of both decks), and the deck takes 60 to 70% of the CPU. The ring entries come from
three temperatures at every corner.

The pump reference is a V/R leg on a resistor of the filter's kind, so the pump current moves with R. The
loop cases take R at 0.8 and 1.2 of nominal at every corner, which the corners do not pair with their own
process, so the fit measures the pump there as well. The two extra sweeps are the unit_a sweep with the
corner's header, where rscale alone is set to 0.8 and to 1.2. Process, supply, temperature, cscale and the
wire load stay at the corner. At ss and ff one of them repeats the corner's own sweep. They run one after
the other before the workers start, because the header is passed to ngspice through the environment, and
together they took 2.3 CPU-seconds at ss (hand run). The fit refuses unit currents at the R ends that do not fall as R rises.

The fit reads each ring run's temperature from its log (ngspice's line ``Doing analysis at TEMP``), and a
run at any other temperature than the one asked stops the fit. This catches a swapped pair of runs. The fit
used to require a frequency that falls with temperature instead, but the second cut of the ring barely
drifts, and at ss its scale rises to 1.008 at 125 C.

Ring decks
----------

Every ring deck starts from the operating point with n0 and n4 held apart (``.ic``) and pd low. After a pd
pulse, as in the ring bench, the frequency fell by about 3% over the next 3 ns at tt and 25 C, which would
bias a short deck. After the kick it is within 0.15% of its final value at 1.5 ns, and we gate after 2 ns.

Each scale, k1, k2 and trim point is a static deck of its own without the phase buffers, taps and divider.
These loads cost about seven times the CPU of the ring, bank, trim and bias, and they enter the fit only
through band_hz. A trim code cannot be stepped inside a ring transient. In a first run that stepped it, the
frequency 0.6 to 1.2 ns after a step from code 512 to 1023 read 2% under its value at 512, and after a step to
code 0 it read 10% above, so the DAC moves the wrong way first and had not settled.

band_hz combines two runs at 25 C. One steps all 16 bands without the loads, and one steps bands 15, 8 and 0
with them. The loads add to each band's period, and the added period is interpolated in the band code by
a parabola through the three loaded bands. A step of more than one band is followed by a 0.6 ns segment
that is discarded, because the ring took about two periods to settle after a step from band 8 to band 0.

Checks at tt and 25 C
~~~~~~~~~~~~~~~~~~~~~

We checked both shortcuts on the first ring against runs with the loads at tt and 25 C (transistors):

* A run of all 16 bands with the loads agreed with band_hz within 0.21% at every band.
* Static decks of band 11 with the loads gave k1 = 1.103/V, k2 = -0.329/V^2 and trim steps of 0.0337% and
  0.0259%, against 1.082/V, -0.330/V^2, 0.0331% and 0.0254% without them. The fit's k1 and trim steps are
  therefore about 2% low at tt and 25 C.
* The same deck at vdd/2 with the loads gave a scale of 1.038 at -40 C and 0.957 at 125 C, against 1.041
  and 0.954 without them. The fit's drift from -40 to 125 C (8.8%) is therefore 0.6 points high.
* Band 15 at vdd/2 in a static deck with the loads read 0.09% under band_hz.

The drift depends on the band. Static decks of band 15 with the loads read 7.049, 6.690 and 6.277 GHz at -40,
25 and 125 C (tt, vdd/2), a drift of 11.5%, close to the 11.7% of the ring bench on that band, against 8.1% on band
11 (first ring). The fit's scale once held for the reference band only, and the model applied it to every band,
which understated the drift of the faster bands (design review RV-16). The band run without the loads is
therefore also made at -40 and 125 C on bands 15, 8 and 0, two more runs of three bands each beside the others,
and each band takes its own scale. The loads are left out there, as they are in the other temperature points,
because the loaded ring costs about seven times the bare one.

Results
-------

The fits are ``tests/cases/fit_tt.json``, ``fit_ss.json`` and ``fit_ff.json``, written by ``make fits`` on
the sources of 99e13e3 (the netlists of b195275 on, the second cut of the ring with the 4 kOhm filter;
transistors, schematic with 0.15 fF wire loads). Each opens with a ``generated`` entry that names its
generator and the commit it ran on, and a ``digest``: SHA-256 of ``spice/*.sp`` and the fit bench's sources
(``DIGEST_SOURCES`` in ``kobring/fit.py``). The logic bench fails every case on a fit whose digest is not that
of the sources now, with that reason, and a unit test fails on it too, so a netlist change asks for
``make fits``.

Each fit also carries a digest of each of its three parts (``PARTS`` in ``kobring/fit.py``): the ring, from
the bias, start-up, ring, band, trim, buffer, tap and DIV2 netlists, the pump, PFD and window, from the bias,
pump, PFD and comparator netlists, and the ring's noise sources for the model's noise budget (the ISF
transient and the noise at the ring's bias points, on the ring part's band), from the ring part's files and
the noise and loop-gain code, each with the fit bench. A unit test checks that the ring and pump parts hold
exactly the cells that their decks reach, and the noise part at least those of its decks. The model bench
takes the ring's noise sources from the fit and runs only the pump's noise deck. When the whole digest is
stale, it characterises again only the parts whose own files changed and takes the others from the
committed fit. In a copy with the pump's
unit mirror doubled at ff, the pump part alone took 0.53 CPU-minutes against 4.70 for the whole fit, and the
fit was the same in every value as the one characterised whole in the fault's copy of 0466344 (hand run of
the fit bench on the fits of this revision, transistors). Against the fits of b195275 the band frequencies moved by at most 0.002% and every other
entry is the same; the band scales are new. The band scales are in the table below; the other figures are
those of b195275. tt is 0.70 V with
nominal passives, ss 0.665 V with R and C +20%, and ff 0.735 V with R and C -20%. The pump, PFD and window
figures are at 25, 125 and -40 C in turn. The model bench runs at b195275 wrote the same three fits. Icp R
at each R end is given against Icp R at the corner's own R.

============================  ====================  ====================  ====================
Entry                         tt                    ss                    ff
============================  ====================  ====================  ====================
band 0, band 15               2.993, 8.202          2.011, 6.889          4.314, 9.377
                              GHz                   GHz                   GHz
reference band                9 (4.875 GHz)         13 (5.279 GHz)        4 (5.049 GHz)
scale at -40, 125 C           1.006, 0.990          1.011, 0.990          1.006, 0.985
band 0 scale at -40, 125 C    0.996, 1.010          0.991, 1.031          1.003, 0.992
band 8 scale at -40, 125 C    1.005, 0.994          0.998, 1.018          1.013, 0.976
band 15 scale at -40, 125 C   1.032, 0.953          1.028, 0.966          1.035, 0.946
k1 at -40, 25, 125 C          172, 147, 116         191, 165, 130         155, 132, 104
(%/V)
k2 at -40, 25, 125 C          -0.38, -0.54, -0.70   0.02, -0.36, -0.73    -0.66, -0.67, -0.69
(1/V^2)
trim step down, up            0.0387, 0.0313        0.0398, 0.0323        0.0359, 0.0288
(% per code)
unit current                  2.491 uA              1.900 uA              3.325 uA
unit current at R x0.8, x1.2  3.013, 2.116          2.513, 1.900          3.325, 2.270
(uA)
Icp R at R x0.8, x1.2         -3.2, +1.9            -11.8, +0.0           +0.0, +2.4
(% on the corner's)
Icp slope                     -37.7 %/V             -68.7 %/V             -25.4 %/V
mismatch at vdd/2             -0.52 %               -1.14 %               -0.24 %
charge gain                   0.706                 0.743                 0.660
static offset                 -0.13 ps              -1.28 ps              +0.47 ps
reset pulse                   31.2 ps               39.0 ps               25.9 ps
win_hi sets, clears           461.6, 448.3          437.4, 427.0          483.9, 471.6
(mV)
win_lo sets, clears           237.0, 253.0          225.3, 240.2          250.1, 264.4
(mV)
============================  ====================  ====================  ====================

The second cut has about 30 to 40% more gain than the first ring at every corner and temperature (k1 at
25 C was 108, 120 and 102 %/V), which is why the filter's R went from 5 to 4 kOhm (loop block notes, Loop
filter). Its frequency stays within 1.5% of the 25 C value from -40 to 125 C at every corner, where the
first ring drifted by 8 to 9%.
The ring bench read Kvco from 83 to 174 %/V at band 15 and vmid on an earlier drawing of the second cut
(ring notes), and the fit reads 104 to 191 %/V on the reference band. The trim step is 0.036 to 0.040% per
code below mid-code and 0.029 to 0.032% above it, over the ring bench's 0.023 to 0.034%, because the ring
bench takes its step from the DAC current and the ring's gain at one point, and here the step is the mean
over half the codes.

The pump keeps its current at the R ends within 3.2% of 1/R at tt and ff, but at ss it gives 11.8% less
Icp R with R at 0.8 than at the corner's R, because its mirror loses headroom at the higher current
(corner notes). The pump entries at the corner's own R are those of the first ring's fits, the reset
pulse is within 0.2 ps of them and the trip points within 2 uV, because the pump and window decks hold
neither the ring nor the filter. The reset
pulse, offset and trip points agree with the pump bench at the same temperature.

The charge gain is the slope over 0 to 20 ps and reads 0.66 to 0.74, under the 0.72 to 0.81 that the pump
bench takes over -4 to +4 ps. The charge is not linear in the skew. Between neighbouring skews the gain
runs 0.77, 0.77, 0.62 and 0.73 at tt (from -5 ps up), and the dip from 5 to 10 ps appears at every corner.

Cost
----

``make fits`` at b195275, one core on a loaded machine, took 3.50, 3.31 and 3.36 CPU-minutes at tt, ss
and ff (``fit_cpu_minutes``), 15.6 minutes in all. At 3653adc, before the R-end sweeps and on a quieter
machine, it took 2.03, 1.98 and 1.95 CPU-minutes. In the model bench at 3d265e5, one core a run, the fit took 2.01,
1.80 and 1.92 CPU-minutes. The band runs and the eleven ring points take about four fifths of it. With the
band runs at -40 and 125 C, the fits of 99e13e3 took 4.74, 4.38 and 4.94 CPU-minutes at tt, ss and ff, the
three corners at once beside other runs on an eight-core machine, each with three workers. The 2-core whole
run gives the bench figures under CI's load (README, Results).

The loaded band run stalled at a 2 ps step at all three corners once it held discarded segments, and the
repeat at 1.5 ps gave its result, so it now starts at 1.5 ps.
