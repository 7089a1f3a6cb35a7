kobring
=======

kobring is an integer-N clock generator IP for a network-switch chip. It multiplies a 250 MHz reference by 16, 18
or 20 and gives eight evenly spaced phases at 4.0, 4.5 or 5.0 GHz to a cluster of four receive lanes. It is built
on the ASAP7 predictive FinFET kit at 0.7 V ±5%, from −40 to 125 °C, as a pre-layout design in hand-written SPICE,
with SystemVerilog for its control logic and Python for its benches and loop model.

```
ref ─► PFD ─up/dn─► CP ─► LF (R, C1, C2) ──vctrl──► RING ── 8 nodes ─► OBUF x8 ─► ph[7:0]
        ▲                     │                      ▲  ▲       └─────► TAP x8 (0, 4 used)
        │               WCOMP ┘ win_hi, win_lo       │  band[3:0], trim code
        │                                            │
        └─ fb_clk ◄─ COUNT ÷8/9/10 ◄─ CML2CMOS ◄─ DIV2 ◄─ taps 0 and 4
BIAS: resistorless beta multiplier ─► RING, DIV2, WCOMP, TRIM;  V/R leg ─► CP
```

The ring is four pseudo-differential stages on a current-fed supply, with a 4-bit capacitor band bank and a
segmented current-DAC fine trim. The first divider is a static CML master-slave divide-by-two whose latches use
split loads, followed by a CML-to-CMOS stage and a transistor counter. Each block is one SPICE subcircuit in
`spice/`, and `spice/kobring_top.sp` wires them. The behavioural versions of the blocks, which closed the loop
before the transistors did, are in `model/`.

Results
-------

The table gives the worst figure of the sign-off run of commit 9d853f2 (`signoff run signoff/kobring.toml`, as
`.ci/run` runs it, on a clean clone), whose circuits and benches are those of this revision except for one
repair of the ring bench noted below. It covers the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C
+20%) and ff (0.735 V, −40 °C, R and C −20%), each block row at −40 and 125 °C. Every figure comes from
transistor-level schematic runs with estimated wire loads (0.15 fF a net). This revision is not signed off: rows
not met and parts not built are listed, with their reasons, in `signoff/pending`.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Band 0 at the low window edge (`ring_low_end`) | at most 3.9 GHz | 3.685 GHz | ff, −40 °C | transistors, ring bench | met |
| Band 15 at the high window edge (`ring_high_end`) | at least 5.0 GHz | 5.975 GHz | ss, 125 °C | transistors, ring bench | met |
| Least overlap of adjacent bands (`ring_band_overlap`) | at least 33.4% | 48.38% | ss, 125 °C | transistors, ring bench | met |
| Largest trim step (`trim_step`) | at most 0.05% | 0.0306% | ss, −40 °C (hand run, see below) | transistors, ring bench | met |
| Ring start after pd falls (`ring_start`, project) | at most 500 ns | 0.186 ns | ss, 125 °C | transistors, ring bench | met |
| Divider divides from (`divider_low_edge`) | at most 3.5 GHz | below 2.0 GHz (end of the scan) | every corner, −40 and 125 °C | transistors, divider bench | met |
| Divider divides up to (`divider_high_edge`) | at least 5.5 GHz | above 10.0 GHz (end of the scan) | every corner, −40 and 125 °C | transistors, divider bench | met |
| DIV2 swing into its load (`divider_swing`) | at least 150 mV | 379.0 mV | ss, 125 °C | transistors, divider bench | met |
| Chain rate below 3.5 GHz over its rate at 3.9 GHz (`divider_no_false_count`) | at most 0.98 | 0.8974 | ff, 125 °C | transistors, divider bench | met |
| Static phase offset of PFD and pump (`static_offset`, project) | ±2.5 ps | +1.74 ps | ff, −40 °C, vctrl 0.35 vdd | transistors, pump bench | met |
| Icp·R over vdd, departure from tt 25 °C (`pump_icp_r`, project) | ±7% | −3.62% | ss | transistors, pump bench | met |
| Pump up/down mismatch across the window (`pump_mismatch`, project) | at most 3% | 2.14% | ss | transistors, pump bench | met |
| PFD reset pulse (`pfd_reset_low`, `pfd_reset_high`, project) | 25 to 40 ps | 26.0 and 39.2 ps | ff and ss | transistors, pump bench | met |
| Bias settling after pd (`bias_settle`, project) | at most 500 ns | 34.0 ns | ss | transistors, pump bench | met |
| vctrl preset from 0 V (`preset_settle`, project) | at most 500 ns | 414.1 ns | ss | transistors, pump bench | met |
| Phase spacing (`phase_spacing`) | at most 2.5 ps | no figure: 4 of 20 seeds found no 5.0 GHz point; 18.6 ps over the other 16 | ss | schematic, spacing bench | pending |
| Power of the IP in lock, 5.0 GHz mode (`power`) | at most 20 mW | 2.20 mW | tt | transistors, loop bench (ten-cycle check) | met |
| Lock on transistors at tt (`lock_typical`) | locked | 1 | tt | transistors, loop bench in the two-run form | met |
| Lock on transistors at every corner (`lock_every_corner`) | locked | 1 at tt, ss and ff | every corner | transistors, loop bench in the two-run form | met |
| Model against transistors on the 20 ps step (`model_agreement`) | at most 20% | 17.0% | ss | loop bench, settling run (fitted ring and divider) against the transistor check | met |
| Model and logic rows (bandwidth, peaking, jitter, cold start, thermal ramp, tracking step, logic, reset, flow) | see the specification | not built yet | | | pending |

The ring bench at ss and −40 °C stopped in that run on a segment that the bench discards (the one after a
vctrl step, 2 crossings in its gate), before it printed. The bench now leaves such segments out, and its hand run
at that point (`signoff sim signoff/kobring.toml ring --corner ss --at temp=-40`) gave band 0 at vlo
1.840 GHz, band 15 at vhi 6.867 GHz, 60.0% overlap, a 0.0306% trim step and a 0.153 ns start. The other five
ring points and every other row above are from the sign-off run itself. That run took 72 minutes on 8 cores
(62 for the rows, 7 for the planted fault), over the 60 minutes that the project aims at, which is listed in
`signoff/pending`.

The loop bench uses the specification's two-run form, because 250 ns of the whole IP would take hours at the
2 ps step that the kit's models need. The preset searches band and vctrl for 5.0 GHz on the whole IP with the
pump off, and measures there the reference buffer's delay and the rise time of the counter's fb_clk. Ten
reference cycles of the whole IP on transistors then start in lock with the reference stepped 20 ps late, and
a settling run of 250 ns keeps the bias, PFD, pump, filter and comparators on transistors around a
behavioural ring and divider fitted to the preset (frequency, gain, phase and edge). The check and the
settling run go side by side. In the sign-off run:

| Corner | Band, vctrl | Check starts at | Check ends at | Settled error, spread | Agreement | CPU, wall (min) |
|---|---|---|---|---|---|---|
| tt | 11, 0.3349 V | −20.54 ps | −2.25 ps | +0.04 ps, 0.05 ps | 7.2% | 47.6, 40.4 |
| ss | 14, 0.3254 V | −18.66 ps | +0.20 ps | +2.42 ps, 0.57 ps | 17.0% | 44.7, 43.2 |
| ff | 6, 0.3327 V | −19.18 ps | −0.29 ps | +0.97 ps, 0.29 ps | 4.1% | 57.2, 49.3 |

Every check counted exactly one feedback edge a reference cycle and moved vctrl against the error. The
check starts within 1.4 ps of the intended −20 ps. The static offset that the settling run ends on follows the
pump bench's `static_offset_ps` (−1.62, +1.36 and +1.74 ps at tt, ss and ff).

![Lock transient at tt](doc/plots/lock_transient.png)

The planted fault that clocks both DIV2 latches in phase (`tests/faults/div2_in_phase.patch`) is caught by
`divider_high_edge` in the same run: the divider then divides only up to 3.9 GHz at every corner and both
temperature ends.

Setting up and running
----------------------

kobring needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Python 3 with NumPy,
and the `signoff` command, which is the project's sign-off. Only a sign-off run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

On a fresh machine, the closed loop at the typical corner is run with

    make setup loop

and the tests with

    make test

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). `make ring`, `make divider`, `make spacing` and
`make pump` run one bench at one corner (`CORNER=ss` picks another). `make div2-sweep` records the split-load
sweep, `make spacing-200` the 200-seed phase-spacing run, and `make model-loop` the loop with every block
behavioural. `make plots` redraws the tuning curves and the lock transient from a sign-off run's folder
(`RUN=...`).

Documents
---------

- `doc/datasheet.rst`: ports, modes, figures and the start-up sequence.
- `doc/design_review.rst`: the review of the plan and the test that covers each finding.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/ring.rst`, `doc/divider.rst`, `doc/loopblocks.rst`, `doc/buffers.rst`: block notes.
