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
resistor of the filter's kind (18.8 kOhm x ``rscale``) through an ``nmos_slvt`` follower. The current
that flows in the resistor is the one drawn at ``icp_ref``, so no mirror stands between the resistor and
the pump. The amplifier's second stage is sized at the density of the first stage's load, which keeps
the systematic offset under 1 mV at every corner.

``icp_ref`` is defined as follows: kobring_bias sinks Iref = (2/7) vdd / (18.8 kOhm x rscale), about
10.6 uA at tt, from a diode-connected ``pmos_lvt`` (l=40n, nfin=4) inside kobring_cp. The pump's unit
(one fin) is a quarter of that diode, so Icp R = N / 4 x 2/7 x vdd x 5 kOhm / 18.8 kOhm.

PFD
---

Two flip-flops with D tied high and a NAND with a two-inverter delay form a tri-state PFD. Each input
enters through one inverter, so a flip-flop sets on the falling edge of ``refb`` (``fbb``). The state
node of each flip-flop is low when idle and is held by a weak latch (l=40n keepers), and the precharge
node has its own keeper, so no node floats in any state. Because every node is near its idle level
when all nodes start near ground, the operating point settles on the idle state. Reset raises the
precharge node, which keeps the flip-flop clear while its clock input is still high. The NAND and the
two delay inverters are ``slvt`` to shorten the reset at the slow corner. ``up``/``upb`` and
``dn``/``dnb`` are taken from the state node, the true output through two inverters and the complement
through an inverter and a pass gate.

We saw two faults in the previous PFD, which had a dynamic state node with a keeper on one side only:

* With both clocks low, a set flip-flop kept its state only on the node's capacitance, so at 125 C the
  state leaked towards reset within nanoseconds.
* At -40 C the operating point did not converge, because that node had no DC path and its level was set
  by sub-picoampere leakage.

Charge pump
-----------

The up sources mirror the ``icp_ref`` diode directly, one fin of ``pmos_lvt`` (l=40n) per 2.5 uA unit,
in binary groups of 1, 2, 4, 8 and 16 units behind enable switches (``icpN`` and ``cp_en``). The down
sinks are ``nmos_lvt`` groups of the same sizes. Their gate is set by a replica amplifier that holds a
four-unit replica branch at ``vctrl``, so each down unit sinks what an up unit sources at the present
``vctrl``. The steering switches (nfin=8) send each current to ``vctrl`` or to a dummy node that a
unity-gain amplifier holds at ``vctrl``. Both amplifiers use ``pmos_slvt`` input pairs for headroom at
the top of the window.

Loop filter
-----------

R = 5 kOhm, C1 = 80 pF and C2 = 1 pF, each scaled. The preset closes two transmission gates (``lvt``,
nfin=40 on C1 and nfin=4 on ``vctrl``) to ``vmid``. C1 is preset directly because through R alone the
time constant is 0.4 us.

Window comparator
-----------------

A 7:3:3:7 ladder of 200 Ohm units gives ``vlo``, ``vmid`` and ``vhi`` at 0.35, 0.5 and 0.65 of ``vdd``,
with 1 kOhm behind ``vmid`` for the preset. The high comparator has an NMOS pair and the low one a PMOS
pair, each with cross-coupled loads (5 fins against 4) for hysteresis, a mirror stage and two
inverters. Tails are 5 uA mirrored from ``nbias``.

Results
-------

All figures are schematic (transistor) results. The PFD figures come from the pump testbench's PFD
decks (``pump_pfd_even`` and ``pump_pfd_late``), with the reference and feedback driven through 100 Ohm
with 20 ps edges into the PFD and a pump at icp = 20. The charge is the pump's net charge per cycle for
a 10 ps phase error, against 10 ps x Icp.

========== ====== ============ ============================
corner     temp   reset pulse  charge for 10 ps
========== ====== ============ ============================
tt 0.70 V  -40 C  31 ps        0.396 fC
tt 0.70 V  125 C  37 ps        0.399 fC
ss 0.665 V -40 C  37 ps        0.308 fC
ss 0.665 V 125 C  44 ps        0.305 fC
ff 0.735 V -40 C  26 ps        0.511 fC
ff 0.735 V 125 C  31 ps        0.528 fC
========== ====== ============ ============================

The pump figures of the earlier design at tt (Icp 49.8 uA at 25 C, Icp R error -0.93 %, mismatch
1.70 % at 0.70 V, bias settling 21 ns) still stand, because the bias, pump and filter were not changed.

Open items
----------

* The reset pulse is 44 ps at ss and 125 C, above the 25 to 40 ps range. The pulse is a loop of gate
  delays, and in this kit the delay of a gate chain spreads by 1.76 (``slvt``) to 1.84 (``lvt``)
  between ff at -40 C and ss at 125 C, against 1.6 for the range. Meeting it needs a reset delay that
  is compensated for process and temperature.
* The window testbench stops with a time step too small at -40 C and tt, 3.5 ns after a 0.1 ns preset
  edge charges C1 from 0 V. The preset pulls ``vmid`` and the ladder down to about 40 mV, and the step
  collapses while the low comparator regenerates with both inputs near ground. It happens with
  ``kobring_lf`` and ``kobring_wcomp`` alone (ideal ``nbias``), with trap and with gear, and with a
  2 ps step limit, and it does not happen with a 1 ns preset edge. The node named in the message
  (``xbias.pdb`` or ``nbias``) takes no part. The cause is not found, so the window trip points, the
  hysteresis and the preset time are not measured, and the pump testbench fails at every corner.
* The charge for a 10 ps error is 80 % of 10 ps x Icp at tt and about 73 % at ss (about 104 % at ff).
  There is no dead zone, but the PFD gain at small errors falls with the slow corner.
* The pump sweep, bias settling and Icp R figures have not been run at ss and ff.
