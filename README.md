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

The table gives the worst figure of the sign-off run (`signoff run signoff/kobring.toml`, as `.ci/run` runs it
on a clean clone) of commit 9b4b419, whose circuits and benches are those of this revision. It covers the
corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and ff (0.735 V, −40 °C, R and C −20%), each
block row at −40 and 125 °C. Every figure comes from transistor-level schematic runs with estimated wire loads
(0.15 fF a net). This revision is not signed off: rows not met and parts not built are listed, with their
reasons, in `signoff/pending`.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Divider divides from (`divider_low_edge`) | at most 3.5 GHz | below 2.0 GHz (end of the search) | every corner, −40 and 125 °C | transistors, divider bench | met |
| Divider divides up to (`divider_high_edge`) | at least 5.5 GHz | above 10.0 GHz (end of the search) | every corner, −40 and 125 °C | transistors, divider bench | met |
| DIV2 swing into its load (`divider_swing`) | at least 150 mV | 379.0 mV | ss, 125 °C | transistors, divider bench | met |
| Chain rate below 3.5 GHz over its rate at 3.9 GHz (`divider_no_false_count`) | at most 0.98 | 0.8974 | ff, 125 °C | transistors, divider bench | met |
| Icp·R over vdd, departure from tt 25 °C (`pump_icp_r`, project) | ±7% | −3.62% | ss | transistors, pump bench | met |
| Pump up/down mismatch across the window (`pump_mismatch`, project) | at most 3% | 2.14% | ss | transistors, pump bench | met |
| PFD reset pulse (`pfd_reset_low`, `pfd_reset_high`, project) | 25 to 40 ps | 26.1 and 39.4 ps | ff and ss | transistors, pump bench | met |
| Bias settling after pd (`bias_settle`, project) | at most 500 ns | 33.9 ns | ss | transistors, pump bench | met |
| vctrl preset from 0 V (`preset_settle`, project) | at most 500 ns | 362.5 ns | ss | transistors, pump bench | met |
| Ring rows (`ring_low_end`, `ring_high_end`, `ring_band_overlap`, `trim_step`, `ring_start`) | see the specification | not measured: the ring bench stopped at every point | | transistors, ring bench | pending |
| Phase spacing (`phase_spacing`) | at most 2.5 ps | not measured: no 5.0 GHz point inside the window at ss | ss | schematic, spacing bench | pending |
| Power of the IP in lock, 5.0 GHz mode (`power`) | at most 20 mW | 2.16 mW | tt | transistors, loop bench (ten-cycle check) | met |
| Model against transistors on the 20 ps step (`model_agreement`) | at most 20% | 6.7% | tt | loop bench, check against settling run | met at tt; pending at ss and ff |
| Lock on transistors (`lock_typical`, `lock_every_corner`) | locked | 0: right count and sign, but 8.6 ps static offset | tt | loop bench, two-run form | pending |
| Model and logic rows (bandwidth, peaking, jitter, cold start, thermal ramp, tracking step, logic, reset, flow) | see the specification | not built yet | | | pending |

The loop bench uses the specification's two-run form, because 250 ns of the whole IP would take hours at the
2 ps step that the kit's models need. At tt its transistor preset found band 11 at vctrl = 0.2794 V
(5.00004 GHz), and the ten-cycle check on the whole IP counted exactly one feedback edge a cycle and corrected
the 20 ps step with the right sign (error from −38.0 to +4.1 ps). The settling run, with the ring and divider
behavioural and fitted to the preset runs, settled within 60 ns but to a static 8.6 ps at the PFD's pins, over
the 5 ps that `locked` allows, so `lock_typical` is not met. The run took 42.8 CPU-minutes. At ff the ten-cycle check also counted right and corrected with the right sign
(−33.8 to +4.0 ps), but the settling run stopped with a time-step stall at its 5 ps step, and at
ss the first preset run's operating point failed.

![Lock transient at tt](doc/plots/lock_transient.png) The planted fault that clocks both DIV2 latches in phase
(`tests/faults/div2_in_phase.patch`) drops `divider.f_high_ghz` to 3.9 GHz in a hand run at tt 25 °C.

Figures that the sign-off run did not produce, taken from hand runs of the benches named, also on transistors:

- Ring (`benches/ring.py` by hand at tt 25 °C and ss 125 °C only): band 0 at the low window edge 2.93 and
  2.09 GHz, band 15 at the high edge 7.40 and 6.11 GHz, least overlap 59.2 and 45.1%, trim step 0.017% (ss),
  start from pd 0.30 and 0.18 ns. See `doc/ring.rst`.
- Phase buffers alone (`benches/spacing.py`, 20 seeds at ss with mismatch on the buffers and taps only, on an
  earlier ring): worst spacing error 1.74 ps, sigma 0.56 ps. See `doc/buffers.rst`.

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
behavioural.

Documents
---------

- `doc/datasheet.rst`: ports, modes, figures and the start-up sequence.
- `doc/design_review.rst`: the review of the plan and the test that covers each finding.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/ring.rst`, `doc/divider.rst`, `doc/loopblocks.rst`, `doc/buffers.rst`: block notes.
