Loop blocks
===========

The loop blocks are the bias, the PFD, the charge pump, the loop filter and the window comparator.
Every device is an ASAP7 BSIM-CMG instance, and every resistor and capacitor is ideal and scaled by
``rscale`` and ``cscale``.

Bias
----

A beta multiplier sets ``nbias`` and ``pbias``. Its resistor is a triode ``nmos_lvt`` (l=44n, nfin=2,
gate at the supply), so the ring's current carries no resistor spread. The output diodes are the shared
ones (``nmos_lvt`` and ``pmos_lvt``, l=40n, nfin=4) and carry 20 uA at tt and 25 C. A start-up leg pulls
``pbias`` down while ``nbias`` is low. With ``pd`` high, ``nbias`` is clamped to ``vss``, ``pbias`` to
``vdd``, and the ladder and amplifier are off.

The pump reference is a V/R leg. A two-stage amplifier forces k = 2/7 of ``vdd`` from a ladder onto a
resistor of the filter's kind (20 kOhm x ``rscale``) through an ``nmos_slvt`` follower. The current
that flows in the resistor is the one drawn at ``icp_ref``, so no mirror stands between the resistor and
the pump. The amplifier's second stage is sized at the density of the first stage's load, which keeps
the systematic offset under 1 mV at every corner.

``icp_ref`` is defined as follows: kobring_bias sinks Iref = (2/7) vdd / (20 kOhm x rscale), about
10.0 uA at tt, from a diode of four ``pmos_lvt`` units (l=40n, nfin=2 each) inside kobring_cp. The pump's
unit is a quarter of that diode, so Icp R = N / 4 x 2/7 x vdd x 4 kOhm / 20 kOhm. The pump bench's sweep
circuit at tt and 25 C reads 50.06 uA at icp = 20 and ``vmid``, 0.2 % over this figure.

The resistor was 18.8 kOhm while the mirror lost about 6 % at tt. The mirror of this revision (see Charge
pump) keeps its ratio, and the loop bandwidth rows rest on the current at tt, so the resistor was raised to
hold that current within 0.5 % of its earlier 49.81 uA.

PFD
---

Two flip-flops with D tied high and a NAND with a delayed reset form a tri-state PFD. Each input
enters through one inverter, so a flip-flop sets on the falling edge of ``refb`` (``fbb``). The state
node of each flip-flop is low when idle and is held by a weak latch (l=40n keepers), and the precharge
node has its own keeper, so no node floats in any state. Because every node is near its idle level
when all nodes start near ground, the operating point settles on the idle state. Reset raises the
precharge node, which keeps the flip-flop clear while its clock input is still high. ``up``/``upb`` and
``dn``/``dnb`` are taken from the state node, the true output through two inverters and the complement
through an inverter and a pass gate.

The pump steers its current where each complementary pair crosses, so the timing of these four outputs sets
the static phase offset of the loop. We fixed it in two steps:

* A weak cross-coupled pair (``lvt``, nfin=1) on ``up``/``upb`` and on ``dn``/``dnb`` ties each pair's
  crossing to one instant. Before, the pass gate switched about 3 ps ahead of the inverter pair, and the zero
  of net charge lay at +7.3 ps (tt, 25 C, ``vctrl`` at ``vmid``).
* With both pairs crossing near mid-supply, both steering switches of each pair are almost off at the
  crossing. ``pu`` rises and ``nd`` falls, and that charge goes to ``vctrl`` at the start of the pulse and to
  the dummy at its end. The ``nd`` excursion was the larger, which still left about +6 ps. The inverter that
  drives ``upb`` (``Nuo5``/``Nuo6``) therefore has a one-fin pull-up against a two-fin pull-down, so ``upb``
  falls early and rises late. The up steering switch then closes before the dummy switch opens, and the up
  window widens by what the pump loses. The ``dnb`` inverter is of minimum size.

We chose these sizes in hand runs of the PFD and pump at tt and 25 C, with the charge taken at matched inputs.
Each line below is the zero of net charge, estimated from that charge and the charge gain:

=========================================== ==================
PFD outputs                                 zero of net charge
=========================================== ==================
inverter pair and pass gate, as first built +7.3 ps
cross-coupled pairs, drivers 2:2            +6.0 ps
``upb`` driver 1:2, ``dnb`` driver 2:1      -1.4 ps
``upb`` driver 2:3, ``dnb`` driver 2:1      +2.3 ps
``upb`` driver 1:2, ``dnb`` driver 1:1      -0.25 ps
=========================================== ==================

The last line held until the pump was given more headroom (see Charge pump). The output stages then drove
2-fin inverters into the 8-fin steering gates, and their slow edges left the switches' turn-on dependent on
``vctrl``. At ff with R and C at 1.2 the offset ran from +4.19 ps (-40 C, 0.35 of ``vdd``) to -3.92 ps
(125 C, 0.65 of ``vdd``), and at 0.3 fF a net it reached -4.29 ps at tt. The PFD outputs of this revision
are sized as follows:

* ``uc`` and ``dc`` inverters at 4 fins, and the ``up`` and ``dn`` inverters and both pass gates at 12 fins.
* The ``upb`` driver (``ut``) keeps its weak pull-up at 3:6, and the ``dnb`` driver (``dt``) is 3:3.
* The cross-coupled pairs are 3 fins.
* The up steering switches in the pump are ``pmos_slvt``, so that they still close quickly with ``vctrl``
  at 0.35 of ``vdd`` at ff and -40 C.

With these the offset stays within -1.84 and +1.68 ps over every corner, both temperatures, all three
``vctrl`` levels and both wire loads, and within -1.58 and +1.46 ps at ff with R and C at 1.2 (Results).

The reset pulse must lie between 25 and 40 ps at every corner and temperature, a ratio of 1.6. A loop
of gates alone cannot meet this, because in this kit the delay of a gate chain spreads by 1.76
(``slvt``) to 1.84 (``lvt``) between ff at -40 C and ss at 125 C. We therefore make the gate share
short and add an RC delay:

* The NAND, the flip-flops' reset devices (``Nuf3``/``Nuf4``, ``Ndf3``/``Ndf4``) and the two reset
  inverters are ``slvt``.
* The rising edge of ``rd`` passes through ``Rrd`` (7.2 kOhm x ``rscale``) into the gate of the last
  inverter. ``rd`` falls through the NMOS alone, so the reset is released quickly.
* Every node of the loop is driven by wide devices, so that its wire load is a small part of its
  capacitance. The NAND is 3-fin PMOS and 5-fin NMOS, the ``rdp`` and ``rd`` drivers are 6 and 3 fins,
  the ``rstb`` inverter is 24 fins on each side, which also makes the gate on ``rd`` large against its
  wire, and the reset devices are 8 fins (``Nuf3``, ``Ndf3``) and 12 fins (``Nuf4``, ``Ndf4``).

With the first sizes (one to four fins a node, ``Rrd`` at 26 kOhm) the pulse grew by 23 to 31 % at 0.3 fF
a net and reached 51.5 ps at ss and 125 C. Widened, it grows by 1.7 to 3.6 ps. ``Rrd`` moves the pulse by
about 1.6 ps per kOhm at ff and -40 C and 1.9 ps per kOhm at ss and 125 C (measured with a 16-fin ``rstb``
inverter).

We saw two faults in an earlier PFD, which had a dynamic state node with a keeper on one side only:

* With both clocks low, a set flip-flop kept its state only on the node's capacitance, so at 125 C the
  state leaked towards reset within nanoseconds.
* At -40 C the operating point did not converge, because that node had no DC path and its level was set
  by sub-picoampere leakage.

Charge pump
-----------

The up sources mirror the ``icp_ref`` diode, one ``pmos_lvt`` instance (l=40n, nfin=2) per 2.5 uA unit,
in binary groups of 1, 2, 4, 8 and 16 units behind enable switches (``icpN`` and ``cp_en``). The down
sinks are ``nmos_lvt`` groups of the same sizes. Their gate is set by a replica amplifier that holds a
five-unit replica branch at ``vctrl``, so each down unit sinks what an up unit sources at the present
``vctrl``. The replica's switches carry five units at the density of the main path at icp = 20 (2 fins of
steering against 8 for 20 units), which holds the mismatch under 0.6 % at every corner.

The steering switches (nfin=8) send each current to ``vctrl`` or to a dummy node that a unity-gain
amplifier holds at ``vctrl``. The up switches are ``pmos_slvt`` and the down switches ``nmos_lvt`` (see
PFD). Both amplifiers use ``pmos_slvt`` input pairs for headroom at the top of the window, and their tails
and loads keep the current densities of the units.

Each unit is a device line of its own, so that a mismatch run draws an offset for every unit. The pump
bench merges parallel units back into one device with the mean of their offsets (``merge_parallel``),
which keeps its run time.

At ss and 125 C with R and C at 0.8 the pump runs at 1.5 times the current of the ss corner on 0.665 V. With
one fin a unit and the diode at a larger drain voltage than the sources, the mirror gave 80 % of its ratio
there and Icp R over ``vdd`` read -15.0 %. Two changes mend it:

* Two fins a unit halve the current density and lower the sources' saturation voltage.
* The diode's drain goes through a copy of an enable switch (4 fins) and of a steering switch (2 fins), so
  it sits near the sources' drain voltage at ``vmid``.

Icp R over ``vdd`` then reads -2.65 % and the mismatch 0.56 % there (Results). Wider steering switches
(16 fins) gave the same headroom, but with the PFD outputs of the time the static offset spread from -7.56
to +8.60 ps over ``vctrl`` and temperature at ff with R and C at 1.2.

Loop filter
-----------

R = 4 kOhm, C1 = 80 pF and C2 = 1 pF, each scaled. The preset closes two transmission gates (``lvt``,
nfin=40 on C1 and nfin=4 on ``vctrl``) to ``vmid``. C1 is preset directly because through R alone the
time constant is 0.32 us.

R was 5 kOhm with the first ring. The second cut of the ring has 29 to 40% more gain (k1 of 166 %/V at ss
and 25 C against 120 %/V in the fits), and with R at 5 kOhm the model bench read the greatest bandwidth as
22.07 MHz at ss, over the 20 MHz limit. At 4 kOhm the loop gain falls to 0.8 of that, and the bandwidth runs
from 6.02 MHz (ff) to 17.00 MHz (ss) over the modes, corners and passive spread, around a geometric centre
of 10.1 MHz (loop model notes, Second cut). We chose R over the pump for these reasons:

* A pump unit of a fifth of ``icp_ref`` (a reference diode of five fins) gives the same loop gain, and we ran
  it first (pump bench at 3136624, schematic). The static offset then read +2.45 ps at tt and +2.75 ps at ff
  against the +-2.5 ps limit, because the switches inject the same charge into a smaller current. With R
  lowered the pump is unchanged and keeps the offsets below.
* R also sets the zero, so the damping falls further than with a smaller pump. The greatest peaking is
  1.02 dB (ff), against 0.85 dB with the smaller pump (estimate on the same fit) and the 1.5 dB limit.
* C1 stays at 80 pF. A larger C1 would restore the damping, but the preset settling time grows with it,
  and it reads 415 ns at ss against 500 ns.

Icp R still follows the V/R leg, because its resistor is of the filter's kind.

From 0 V the ladder's 1 kOhm alone brought ``vmid`` within 2 mV of its final value after 475 ns at tt,
and the time scales with ``rscale`` x ``cscale`` (1.44 at ss). While ``preset`` is high a
half-supply divider of two 500 Ohm resistors (x ``rscale``) is switched onto ``vmid``, which brings the
source down to about 200 Ohm. Its switches (``pmos_lvt`` nfin=16 and ``nmos_lvt`` nfin=8) open with the
preset, so the divider draws no current in operation. It draws about 0.7 mA during the preset.

Window comparator
-----------------

A 7:3:3:7 ladder of 200 Ohm units gives ``vlo``, ``vmid`` and ``vhi`` at 0.35, 0.5 and 0.65 of ``vdd``,
with 1 kOhm behind ``vmid`` for the preset. The high comparator has an NMOS pair and the low one a PMOS
pair, each with cross-coupled loads (5 fins against 4) for hysteresis, a mirror stage and two
inverters. Tails are 5 uA mirrored from ``nbias``.

The comparators give the right output for any ``vctrl`` from 0 to ``vdd``. Outside its own range a
pair runs in an unusual state, but its output stays defined:

* With both inputs low, as in a preset from 0 V when ``vmid`` is pulled down to about 40 mV, the tail of
  the high comparator leaves saturation (``hs`` at about 7 mV) and ``win_hi`` stays low.
* Near ground the low comparator's input pair works in triode and still switches ``win_lo``.

``win_lo`` toggles once during a preset from 0 V, while ``vctrl`` passes ``vlo``, so the logic must ignore the
window while ``preset`` is high.

Results
-------

All figures are schematic (transistor) results, run by ``signoff sim`` at each corner, one corner at a
time. The pump testbench (``benches/pump.py``) runs each of its decks at -40 C and 125 C itself. Its decks
are:

* ``pump_sweep``, a DC sweep of ``vctrl`` across ``vmid`` +- 0.15 ``vdd`` at the corner's supply with a
  pump at icp = 20 sourcing and a second one sinking. Icp R error is taken against the same product at
  tt, 25 C and 0.70 V (``pump_typical``).
* ``pump_offset*``, a PFD with its own bias and pump at icp = 20 for every point, the pump's output held
  at 0.35, 0.5 or 0.65 of ``vdd`` by a source, and the reference and feedback driven through 100 Ohm with
  20 ps edges. Skew is the feedback edge minus the reference edge, so a positive skew pumps up. The net
  charge is taken over one whole reference cycle that starts 0.2 ns after the first edge. The first decks
  (one for each temperature and skew) bracket the zero at -4 and +4 ps. Each later deck simulates the zero of a parabola through the nearest skews, kept out
  of the outer eighths of the bracket, until the charge at a simulated skew is worth under 0.2 ps at the
  mean charge gain or the bracket is narrower than 0.4 ps. The static offset is the zero on the line across
  the tightest bracket. The reset pulse at the skew nearest each zero is printed as
  ``reset_at_offset_ps``. The charge gain is the charge from -4 to +4 ps at ``vmid`` as a share of
  8 ps x Icp.
* ``pump_window``, ``vctrl`` ramped from 0 to ``vdd`` and back (about 2 mV/ns across the trip points)
  into one comparator. The trip points are the ``vctrl`` levels at which ``win_lo`` and ``win_hi`` are
  asserted.

The reset pulse and the two settling times are single runs, so they are plain ngspice decks. signoff
runs each at -40 C and 125 C, and every value that a deck prints is judged:

* ``benches/pfd_reset.sp`` (bench ``pfd_reset``) holds one PFD with its bias and pump, the inputs in
  phase and ``vctrl`` held at ``vdd``/2, with the same sources and step grid as the static offset decks.
  The pulse is the time that ``up`` and ``dn`` are both above ``vdd``/2 on the second reference edge,
  from the later rise to the earlier fall (``pulse_ps``).
* ``benches/bias_settle.sp`` (bench ``bias_settle``) holds the bias block with every load that the IP puts
  on it. ``icp_ref`` feeds the pump, and ``nbias`` feeds DIV2's tails, the ring's two reference legs, the
  trim DAC's reference and sleep sense, and the window comparators' tails. ``pbias`` has no load outside
  the bias block. The pump, DIV2 with its clocks held and the start-up timer, which drives the bypass of
  the ring's and the DAC's gate filters, are their own subcircuits. The other loads are copied into the
  deck:

  - the ring's legs with their diodes, gate filter and bypass, because the running ring needs a
    picosecond step;
  - the DAC's reference, sleep sense, gate filter and bypass, with its 149 cell devices lumped into one of
    the same 4604 fins, because the whole DAC tripled the CPU for the same figure (17.84 ns at tt and
    125 C);
  - the comparators' ladder, tails and input pairs on their diodes, because their latches stalled the
    deck as ``nbias`` rose at tt and -40 C.

  The deck starts from zero in power-down with the supplies rising over 10 ns and ``pd`` released at
  20 ns, and ``settle_ns`` is the last time that ``nbias``, ``pbias`` or ``icp_ref`` leaves 2 mV of its
  final value. With these loads it read 8.51 and 17.83 ns at tt, 13.28 and 33.13 ns at ss and 5.46 and
  9.77 ns at ff, at -40 and 125 C (``signoff sim signoff/kobring.toml bias_settle --corner tt,ss,ff`` at
  b195275, transistors), about 34 CPU-seconds a point. The loads move the last exit of ``nbias`` at tt and
  125 C from 0.2 to 9.6 ns after ``pd`` falls, but ``icp_ref`` still settles later there. With the pump
  alone the deck read 18.62 ns at that point (a5236b4), and the table below is of that deck.
* ``benches/preset_settle.sp`` (bench ``preset_settle``) is a filter and comparator preset from 0 V with
  a 20 ps edge, and ``settle_ns`` is the last time that ``vctrl`` leaves 2 mV of its final value.

Both settling decks run to 880 ns, which is the 500 ns limit plus three time constants of a 120 ns tail.
The last sample stands for the final value. A run whose last 100 ns move by more than 0.5 mV prints an
error line in place of ``settle_ns``, which voids it.

Each figure below is the worse of -40 C and 125 C. The pump bench and the reset and bias decks come from
``signoff sim signoff/kobring.toml pump pfd_reset bias_settle --corner tt,ss,ff -j 2`` at edca1c5, which
also ran the points of the crossing and wire-load rows (second table). Preset settling is from the sign-off
run of 2bb6230, whose filter and comparator are unchanged. The CPU row is one pump bench point, both
temperatures.

=================== ========== ========== ==========
figure              tt 0.70 V  ss 0.665 V ff 0.735 V
=================== ========== ========== ==========
Icp R / vdd error   +3.04 %    +2.11 %    +3.55 %
Icp R error         +3.04 %    -6.14 %    +8.73 %
mismatch            0.46 %     0.52 %     0.40 %
Icp at -40 C        49.7 uA    39.2 uA    65.5 uA
Icp at 125 C        51.6 uA    40.5 uA    68.0 uA
win_lo asserted     0.2376 V   0.2251 V   0.2501 V
win_hi asserted     0.4613 V   0.4388 V   0.4839 V
hysteresis          10.1 mV    10.4 mV    10.0 mV
bias settling       16.6 ns    29.8 ns    9.3 ns
preset settling     267.1 ns   415.2 ns   164.9 ns
reset pulse         28.1 to    30.4 to    26.1 to
                    31.8 ps    35.7 ps    28.6 ps
reset at the offset 27.9 ps    35.4 ps    25.9 ps
charge gain         77.4 %     88.9 %     74.3 %
static offset       -1.49 ps   +1.18 ps   -1.49 ps
CPU, pump bench     1.39 min   1.52 min   1.40 min
=================== ========== ========== ==========

The static offset at each point, in ps, with the crossing and wire-load points of the same run:

=================== ====== ========= ========= =========
point               temp   0.35 vdd  0.50 vdd  0.65 vdd
=================== ====== ========= ========= =========
tt                  -40 C  +0.80     +0.29     -0.06
tt                  125 C  -0.64     -1.07     -1.49
ss                  -40 C  +1.18     +1.03     +0.60
ss                  125 C  -0.96     -1.04     -1.09
ff                  -40 C  +0.51     +0.24     -0.39
ff                  125 C  -0.15     -1.24     -1.49
ff, R and C at 1.2  -40 C  +1.46     +0.49     -0.36
ff, R and C at 1.2  125 C  -0.14     -0.85     -1.58
tt, 0.3 fF          -40 C  +1.68     +0.54     -0.03
tt, 0.3 fF          125 C  -1.10     -1.50     -1.69
ss, 0.3 fF          -40 C  +1.33     +1.07     +0.57
ss, 0.3 fF          125 C  -1.38     -1.36     -1.24
ff, 0.3 fF          -40 C  +1.33     -0.25     -0.84
ff, 0.3 fF          125 C  -0.69     -1.48     -1.84
=================== ====== ========= ========= =========

At ss with R and C at 0.8 the pump reads -2.65 % of Icp R over ``vdd`` (-40 C) and 0.56 % of mismatch
(125 C), with a static offset from -0.57 to +1.02 ps. At 0.3 fF a net the reset pulse runs from 27.7 ps
(ff, -40 C) to 39.3 ps (ss, 125 C), against 26.1 and 35.7 ps at 0.15 fF. Each pump point took 1.2 to
1.7 CPU-minutes in that run, against 1.2 to 1.5 before the unit instances. The pump bench merges the
parallel units, and the PFD and pump decks load the four nets between them with ``cwire``.

Preset settling reads longer than in the earlier bench (414 against 363 ns at ss, f10da6a), because that bench took
the last sample of a run that ended 430 ns after the edge as the final value.

The net charge is not linear in the skew near its zero. At ff and -40 C with ``vctrl`` at 0.35 of ``vdd``
it rose by 0.031 fC from 1.19 to 2.16 ps and by only 0.002 fC from there to 2.57 ps, so the zero is found
to the stop rule (0.2 ps) and no closer. The step control adds under 0.05 ps. The same decks with a plain
2 ps step read up to 0.35 ps higher. Icp R follows ``vdd`` by design (the reference is 2/7 of ``vdd``), so
5 % of the error at ss and ff is the supply. Most of the CPU time is in the static offset decks.

Mismatch
~~~~~~~~

``make pump-mismatch`` runs the bias, PFD and pump over seeds 1 to 20 at ss (125 C) and ff (-40 C), each at the
corner's own supply and passives. Every device line gets a threshold offset of 15 mV sigma, drawn as in the
spacing bench, and the parallel units of a group are merged with the mean of their offsets. Each seed gives
the mismatch over the control window, the mismatch at ``vmid``, Icp at ``vmid`` and the static offset at
``vmid`` (at one temperature, by the bench's own search). The run at 0bee576 (schematic) gave:

========================================= ============ ============
figure                                    ss, 125 C    ff, -40 C
========================================= ============ ============
seeds with a figure                       19 of 20     17 of 20
worst mismatch over the window            37.0 %       48.7 %
sigma of the mismatch at ``vmid``         15.5 %       20.9 %
Icp at ``vmid``, least to greatest        21.7 to      50.8 to
                                          47.9 uA      75.6 uA
worst static offset                       +21.56 ps    -28.87 ps
mean and sigma of the static offset       -0.52 and    -3.04 and
                                          12.72 ps     16.42 ps
CPU time                                  3.31 min     4.66 min
========================================= ============ ============

Seed 10 at ss and seed 7 at ff had a net charge that did not rise with skew, seed 15 at ff found no zero
within 0.2 ps in eight runs, and seed 19 at ff had its zero beyond 40 ps, so these have no offset. Every
seed's figures are in ``build/pump-mismatch/ss.txt`` and ``ff.txt``. Where the mismatch at ``vmid`` exceeds
5 %, the offset has the opposite sign in 25 of 26 seeds, at 0.34 to 2.23 ps a percent. Below that the PFD's
own offsets lead (+10.09 ps with 1.8 % of mismatch, seed 8 at ss).

With the offsets on the pump alone (``--blocks cp``, ss) the sigma of the mismatch is 15.1 % and that of the
offset 11.4 ps, so the pump sets both. In the model each device line carries 15 mV whatever its fins, so a
group's offset falls only with the number of its lines. The down sinks follow a five-unit replica (five lines
on each side) and the main path at icp = 20 has twenty, which gives about 10 mV of sigma between up and down.
A replica of more unit lines, or wider amplifier pairs drawn as units, would lower it. These figures are not
in the spur estimate, which takes the fitted mismatch of the nominal pump.

Simulation notes
----------------

Decks with logic edges run with reltol 1e-4 and a 10 ps maximum step (``pump_window``). The static offset
decks hold the step near 1 ps around each clock edge by breakpoints every 4 ps and let it grow to 20 ps
between. Against a 1 ps step throughout, this moved the charge by under 0.002 fC (about 0.05 ps) at tt and
-40 C, where a plain 2 ps step moved it by up to 0.007 fC and a 5 ps step moved the offset by 1.4 ps. A deck
that stalls is run once more with a plain 2 ps step.
With ASAP7 BSIM-CMG in ngspice 45, a transient that crosses a logic transition with a long step stops with
"timestep too small", and the step collapses to about 1e-22 s. Three inverters on a 100 ns ramp do this at
tt and -40 C with a 50 ps step and pass at 20 ps, and the window deck still stopped at 20 ps at ff and -40 C.
The message names an unrelated node (``xbias.pdb`` or ``nbias``). This was the failure of the window
testbench in the previous design, and the comparators were not at fault.

The settling decks run for 880 ns, and a 10 ps step throughout cost about 4.6 CPU minutes for the bias
deck alone. Their step is therefore held near 10 ps only from 1 ns before the event to 30 ns after it, by
a pulse source on a node of its own whose corners fall every 20 ps, and may grow to 100 ps on the tail.
Without that grid, a 100 ps step stalled the preset deck 3.6 ns after its edge. In hand runs at tt the grid
gave the same bias settling as a 10 ps step throughout (8.2 and 18.6 ns), and the preset time moved by
under 0.1 ns between grids of 30 and 100 ns. A plain deck cannot run itself again at a shorter step, so a
stall in any of the three deck benches voids its run.

The power-down operating point does not converge at ss and -40 C (the Newton iteration ends in NaN),
because several bias and pump nodes then have only leakage as a DC path. The bias settling deck therefore
starts from zero with ``uic``.

Loop bench
----------

The loop bench (``benches/loop.py``) uses the specification's two-run form. A preset search on the whole IP
finds the band and ``vctrl`` for 5.0 GHz with the pump off, and a free run of the whole IP at the preset gives
the running state. Ten reference cycles of the whole IP then start from that state with the reference stepped
20 ps late, and a 250 ns settling run keeps the bias, PFD, pump, filter and comparators on transistors around
the loop model's oscillator and dividers, fitted to the free run. The check and the settling run go side by
side, one worker each.

Running start
~~~~~~~~~~~~~

The check and the settling run start from the last time point of the free run, so no operating point of a
running ring is needed:

* The free run starts from the end of the preset's own run with ``vctrl`` and C1 set to the preset ``vctrl``.
  It runs one reference period and then the 25 ns that are judged, with the pump off, and stops three
  quarters of a reference period after a reference edge, with the reference low and the PFD at rest.
* ``wrnodev`` writes every node voltage of the circuit at that point, about 540 nodes with the filter's. The
  check loads them all as ``.ic`` without ``uic``. Its operating point then only holds each node at its value
  and solves the BSIM-CMG internal nodes, which ``wrnodev`` does not list. The settling deck takes the nodes of
  the bias, PFD, pump, filter and comparators and their nets under its own instance names, and leaves
  ``fb_clk`` to the model's dividers. ngspice only warns about an ``.ic`` on a node that a deck does not have,
  so the bench fails on that warning.
* The free run must hold its frequency within 0.004% over its last 25 ns. The frequency over the first 40 ring
  cycles of that window (two feedback periods, so that the divider's load ripple averages out) is held
  against the last 40. Otherwise the bench prints ``free_drift_pct`` and fails. The limit is the first free
  run's 0.01% over 50 ns taken as a rate between the centres of the two gates (42 ns apart then, 17 ns now).
  The free run cost 11 to 12 CPU-minutes a corner at 50 ns. Over the first 25 ns of the judged window the free
  runs of the whole run of 013ee76 drifted +0.0021% at tt, -0.0001% at ss and +0.0013% at ff, and over its
  last 25 ns under 0.0004% at every corner. The bench at tt with the 25 ns window (circuits of 3893523, two cores) read
  +0.0019% and took 4.73 CPU-minutes for the free run and 15.67 for the bench, against 25.60 in the run of
  013ee76, with ``model_agreement`` 2.06%.
* The reference of the free run meets the feedback edges carried on from the preset run, and so does that of
  every preset run after the first pair. With the reference held low, DN stayed asserted after the first
  feedback edge, and the disabled pump leaked through it. At ss (a513a3d) ``vctrl`` fell by 0.6 mV in 60 ns
  and the ring drifted by 0.027% over the last 50 ns, so the bench failed there.
* The check's first reference edge meets the first feedback edge carried on from the free run that comes at
  least 0.2 ns plus the reference buffer's delay after the start. The pump is enabled half a period later, and
  the reference steps from there. ``transistor_start_offset_ps`` is the first error plus 20 ps, which shows
  how well the edge was carried on.
* The second cut's loop crosses zero error by the tenth cycle, so the sign of the correction is read over the
  first cycle after the step. ``vctrl`` half a period after the first stepped reference edge must have moved
  against the error from half a period before it, and the last error must be smaller than the first.

Preset search
~~~~~~~~~~~~~

The first pair of 6 ns runs starts from the kick (``n0`` at 0, ``n4`` at ``vdd``/2, ``vctrl`` and C1 at the
point) and the operating point of a ring that is not running. On the second cut that operating point failed
at some points (band 11 at 0.3279 V at tt, band 14 at 0.3255 V at ss, in hand runs), so a kicked run whose
operating point fails is run again from the end of the run beside it. A kicked ring also reads about 0.1%
slow for tens of nanoseconds (band 11 at 0.3349 V at tt: 5.518 GHz over 2 to 6 ns, 5.523 GHz from 30 ns on).
Every later run therefore starts from the end of the run before it with ``vctrl`` and C1 moved, and only such
a run may end the search, within 2e-4 of 5.0 GHz. Those runs still read within a few 1e-4 of one another, and
a secant over points under a millivolt apart went far off (ss at a513a3d, seven runs), so the steps after the
pair take the pair's gain. The search starts at each process's preset on the second cut (tt: band 10 at
0.3197 V, ss: band 12 at 0.3679 V, ff: band 6 at 0.3078 V).

Other ways the bench saves time, unchanged from the first ring:

* Every band starts with a pair of runs side by side, the second 7 mV under the first, and the pair gives
  the ring's gain for the settling run.
* The check ends 0.1 ns after the counting window of its tenth cycle closes, half a period after that
  cycle's reference edge.
* The settling run holds its step near 1 ps with breakpoints every 4 ps from 40 ps before to 160 ps after
  each rising reference edge (120 ps after a falling one), and lets it grow to 50 ps between, with trap. A
  stall reruns it at a plain 2 ps step with gear.
* A preset run that stalls is run again at 1.5 ps and then at 1 ps. The third step is there for
  ``--model`` (``make model-loop``), whose behavioural deck runs at twice these steps. The check keeps its
  2 ps step and the retry at 1.5 ps.

Results
~~~~~~~

The figures below are transistors (schematic, 0.15 fF wire loads) with the loop model's oscillator and
dividers in the settling run, each from ``signoff sim signoff/kobring.toml loop -j 2`` on the second cut, one
run a corner. The ss run came before the free run's stop was rounded to a whole picosecond and the ff start
point was set, which leave the bench at ss unchanged.

=============================== ============ ============ ============
figure                          tt           ss           ff
=============================== ============ ============ ============
commit                          74911f0      41eaca1      74911f0
preset runs                     4            5            5
band                            10           12           6
``vctrl`` at the start          0.31976 V    0.36817 V    0.30761 V
free run frequency              4.99978 GHz  5.00073 GHz  4.99999 GHz
free run drift over 50 ns       +0.0024 %    -0.0029 %    -0.0005 %
check first error               -19.86 ps    -20.48 ps    -19.96 ps
check last error                +1.58 ps     -6.07 ps     +1.54 ps
settled error                   +0.60 ps     -3.31 ps     +1.08 ps
settled spread                  0.11 ps      0.24 ps      0.14 ps
``model_agreement``             1.20 %       0.84 %       2.21 %
``locked``                      1            1            1
power of the check              2.72 mW      2.25 mW      3.56 mW
CPU: preset                     3.24 min     3.52 min     4.01 min
CPU: free run                   8.75 min     7.92 min     9.45 min
CPU: check and settling run     6.77 min     6.11 min     7.87 min
CPU: bench                      18.77 min    17.54 min    21.34 min
wall time                       16.59 min    15.48 min    18.88 min
=============================== ============ ============ ============

Every check counted exactly one feedback edge a reference cycle and moved ``vctrl`` against the error over
the first cycle. Power is ``power_mw`` of the check, which the specification bounds at tt only. The CPU
times include the bench's own, and the machine was shared with other benches. The free run adds 7.9 to 9.5
CPU-minutes a corner, and the running start of branch cut-loop added about 11.

These runs had the filter resistor at 5 kOhm. With the 4 kOhm filter of this revision (``signoff sim`` of
the loop bench at tt, ss and ff at 2bb6230, six cores of a shared machine) the check ends at +0.75, -8.33 and
+0.87 ps, the settled error is +0.85, -3.46 and +1.21 ps, model_agreement reads 1.49, 0.48 and 2.87 %,
every corner locks, the free run drifts +0.0021, -0.0026 and -0.0005 % and the bench takes 18.2, 17.9 and
19.9 CPU-minutes; power is 2.72, 2.25 and 3.56 mW as before.

At ss the loop is slower, and after ten cycles the check is still at -6.1 ps, where the settling run reads
-6.2 ps. Its settled error of -3.3 ps is likely the phase offset that holds ``vctrl`` against the pump's
leakage at 125 C, which was not run down.

Model agreement
~~~~~~~~~~~~~~~

``model_agreement`` holds the loop model's own deck (``phase_step`` in ``kobring/model.py``) against the
check (design review RV-17). The deck takes the corner's committed fit when its digest is that of the
netlists and fit bench now and it was made at the bench's corner in every value; otherwise the bench runs the
fit bench at the corner beside the free run, in a process of its own held to one core. In the 2-core whole
run of 49e2f85, which ran the fit bench there, the loop bench at tt took 28.1 CPU-minutes and 32.5 minutes
against 15.7 before, the fit 5.7 of them and the free run beside it 2.9 more than alone, and the run was
stopped there. The model's deck takes the fit with the check's band and trim, held
codes in place of the logic, vctrl and the integrator preset at the model's own lock point, and the pump
enabled half a period before the same 20 ps step. The model runs for the settling run's 250 ns, and
``agreement_pct`` is the largest difference over the check's ten cycles of the two responses to the step,
each against its own settled error (the mean of the last 20 cycles: of the model's run, and of the settling
run for the transistors), as a share of the step. ``settle_agreement_pct`` is the settling run against the
check as before, and ``agreement_raw_pct`` the model against the check with no settled error taken off.

========================================== ============ ============ ============
figure                                     tt           ss           ff
========================================== ============ ============ ============
band, trim                                 10, 512      12, 512      6, 512
model lock point                           0.31901 V    0.39164 V    0.30275 V
check first and tenth error                -19.25,      -20.10,      -19.60,
                                           +3.20 ps     -3.32 ps     +2.07 ps
model first and tenth error                -20.00,      -20.00,      -20.00,
                                           -0.62 ps     -2.39 ps     -0.37 ps
settled error: settling run, model         +2.14,       +0.05,       +1.59,
                                           +0.90 ps     +1.65 ps     +0.54 ps
against the errors as they are             20.48 %      4.63 %       14.05 %
against each settled error                 14.26 %      7.51 %       8.79 %
settling run against the check             2.06 %       2.29 %       1.96 %
fit bench in the loop bench (CPU)          6.08 min     5.65 min     6.38 min
========================================== ============ ============ ============

The first rows and the errors as they are come from ``signoff sim signoff/kobring.toml loop`` at 99e13e3 on a
shared eight-core machine (transistors for the check and the settling run, model for the model). The
comparison against each settled error came after it, from the same check and settling runs and the model's
deck run again for 250 ns on the same fits (hand run). The check starts from the free run's alignment, which
is 1.4 ps short of the transistor loop's settled error at tt, while the model starts at its own lock, and the
two loops settle 1.2 ps apart there; both offsets are static errors, which the response to a step does not
hold, and together they made the first form miss at tt (failure notes, Model agreement on the errors as
they are). The model's deck cost under a CPU-second; the fit bench costs more in the loop bench than in the
model bench, since its three decks at a time share one core with the free run.

On the first ring the bench started the check from ``.ic`` on ``n0``, ``n4`` and ``vctrl`` and the operating
point of a ring that was not running, and read an agreement of 6.52, 14.32 and 4.86% at tt, ss and ff (cfb7a0e)
in 11.8 CPU-minutes at tt. The preset then landed anywhere within 2e-4 of 5.0 GHz, and that moved the check's
last error by up to 0.83 ps and the settled error by up to 0.23 ps at tt between two runs. At a513a3d, whose
free run held the reference low and was led by 10 ns, tt read an agreement of 3.87% (free run 4.99920 GHz,
drift -0.0028%) in 19.20 CPU-minutes.

Open items
----------

* The reset pulse has 1.1 ps of margin at ff (26.1 ps at -40 C and 0.15 fF) and 0.7 ps at ss (39.3 ps at
  125 C and 0.3 fF). At the skew where the loop settles it reads 24.8 ps at ss with R and C at 0.8 and
  25.9 ps at ff, which the pump bench prints and no row judges.
* ``reset_at_offset_ps`` and the fit's reset come from the pump bench's overlap function, which moves each
  edge of the sampled overlap to the nearest crossing of either signal. Where ``up`` and ``dn`` cross
  within one time step it can take the wrong one, and on the same waveforms it read 0.1 to 0.18 ps longer
  than the later rise to the earlier fall that the reset deck measures.
* The static offset under mismatch (Mismatch above) has a sigma of 12.7 ps at ss and 16.4 ps at ff, set by
  the pump's up and down mismatch, and four seeds of forty gave no figure.
* The charge for a small phase error is 70 to 80 % of the ideal. There is no dead zone, but the PFD gain at
  small errors is below one.
* The power-down state has nodes with only leakage as a DC path (see above). Pull-downs on those nodes
  in power-down would let the operating point converge.
