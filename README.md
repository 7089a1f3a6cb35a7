kobring
=======

kobring is an integer-N clock generator IP for a network-switch chip. It multiplies a 250 MHz reference by 16, 18
or 20 and gives eight evenly spaced phases at 4.0, 4.5 or 5.0 GHz to a cluster of four receive lanes. It is built
on the ASAP7 predictive FinFET kit at 0.7 V ±5%, from −40 to 125 °C, as a pre-layout design in hand-written SPICE,
with SystemVerilog for its control logic and Python for its benches and loop model.

```
ref ─► PFD ─up/dn─► CP ─► LF (R, C1, C2) ──vctrl──► RING ── 8 nodes ─► OBUF x8 ─► ph[7:0]
        ▲                     │                      ▲  ▲       └─────► TAP x8 (0 and 4 used)
        │               WCOMP ┘ win_hi, win_lo       │  band[3:0], trim code
        │                     │                      │
        │                     ▼                      │
        │           kobring_ctrl (ref_clk) ──────────┘  pd, preset, cp_en, icp, band, trim, divsel
        │                     ▲
        └─ fb_clk ◄─ COUNT ÷8/9/10 ◄─ CML2CMOS ◄─ DIV2 ◄─ taps 0 and 4
BIAS: beta multiplier ─► RING, DIV2 (enable), WCOMP, TRIM;  V/R leg ─► CP;  BOOT: start-up timer ─► RING, TRIM
```

The ring is four pseudo-differential stages on a current-fed supply, with a 4-bit capacitor band bank and a
fine trim DAC of unit current cells. Every source into the ring's supply takes its gate from a DC node behind
a 1.6 us RC filter, which a start-up timer shorts for about 1 us after pd falls. Its cross-coupled pairs hold it out of the even loop's common-mode latch, and
in power-down its two twist inverters go tri-state so that it rests in a differential state. The first divider is a static CML master-slave divide-by-two whose latches use
split loads, followed by a CML-to-CMOS stage and a transistor counter. Each block is one SPICE subcircuit in
`spice/`, and `spice/kobring_top.sp` wires them. The control logic (`rtl/`, SystemVerilog on the reference clock)
holds the registers, the start-up sequencer with the band search, the lock and loss-of-lock detector and the drift
tracker, and is taken through the kit's stock OpenROAD flow (`flow/`). The loop model is an ngspice deck written
by `kobring/model.py`: a Verilog-A oscillator (`model/loop_vco.va`, compiled with OpenVAF), XSPICE dividers and
PFD, the fitted pump, the real filter and the logic itself in `d_cosim` through Verilator, fitted per corner by
`benches/fit.py`. The datasheet is `doc/datasheet.rst`.

Results
-------

The table gives the worst figure over the corners tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and
ff (0.735 V, −40 °C, R and C −20%), each block row at −40 and 125 °C, with the run that made it. Sign-off
runs are `signoff run signoff/kobring.toml` on a clean clone with an empty HOME, as `.ci/run` runs it. Block
figures come from transistor-level schematic runs with estimated wire loads (0.15 fF a net), model figures
from the loop model fitted to transistor decks of the blocks at the same corner. Random jitter and the spur
are estimates from simulated sensitivities and device noise. This revision carries the second cut of the
ring and a 4 kΩ loop filter.

The quiet supply (unit-cell trim DAC, filtered source gates, start-up timer) was taken through one whole
`.ci/run` at 25a9cf8 on a clean clone with an empty HOME, restricted to 2 cores: 113.7 minutes and 222.0
CPU-minutes, over the plan's 110 and 200, faults 4 of 4 caught, `SIGNOFF FAIL`. random_jitter read 2.188 to
2.436 ps (estimate) and was met at every corner, thermal_ramp_lock was met (1), the crossing rows read 56.5%
and 0.0324%, trim_step 0.0359%, model_agreement 3.23%, power 3.25 mW, phase_spacing 4.288 ps (pending). It
failed because ring_preset turned over at ff and 125 C (the DAC fed vring through power-down) and because the
thermal_ramp_lock pending row no longer had a failure. The DAC's output switch that opens while asleep mends
the preset (ring_preset at all six points by hand after it), and the pending row is gone; that revision has
not had a whole run, and the table below is still of 2bb6230.

This revision is not signed off. The whole `.ci/run` of 2bb6230 on a clean clone, restricted to 2 cores,
took 85.0 minutes and 166.9 CPU-minutes and caught all four planted faults, but ended `SIGNOFF FAIL`: the
operating point failed at node vctrl in `ring_start` and `ring_preset` at tt and −40 °C and in one seed's
start in the spacing bench, so those rows had no value. The V-to-I's open source was then held at vdd in
power-down (2e8c65b), and the failing runs passed by hand (`signoff sim` of those decks at every corner and
of the spacing bench at ss, whose figures are given at 2e8c65b below). 2e8c65b has not been through a whole run. Every other figure below is from the
run of 2bb6230 and equals the hand runs of the same circuits. The open rows, `phase_spacing`,
`random_jitter` and `thermal_ramp_lock`, and the parts not built are listed, with their reasons, in
`signoff/pending`.

| Row | Limit | Figure | Where | Run | Source | Status |
|---|---|---|---|---|---|---|
| `ring_low_end`: band 0 at the low window edge | at most 3.9 GHz | 3.788 GHz | ff, 125 C | 2bb6230 | transistors, ring bench | met |
| `ring_high_end`: band 15 at the high window edge | at least 5.0 GHz | 7.470 GHz | ss, 125 C | 2bb6230 | transistors, ring bench | met |
| `ring_band_overlap`: least overlap of adjacent bands | at least 33.4% | 47.62% | ss, 125 C | 2bb6230 | transistors, ring bench | met |
| `trim_step`: largest trim step | at most 0.05% | 0.0339% | ss, -40 C | 2bb6230 | transistors, ring bench | met |
| `ring_start` (project): ring running after pd falls | at most 500 ns | 0.072 ns | ff, -40 C | 2e8c65b | transistors, ring_start deck | met |
| `ring_preset_high`, `ring_preset_low` (project): n4..n7 and n0..n3 in full power-down, share of vring | at least 0.9, at most 0.1 | 1.0000 and 0.0018 | tt -40 C and ss 125 C | 2e8c65b | transistors, ring_preset deck | met |
| `ring_latch_condition` (project): pair gx over stage gm at the common level | at least 0.146 | 0.238 | ss, -40 C | 2bb6230 | transistors, ring_latch deck | met |
| `divider_low_edge`: divides by two from | at most 3.5 GHz | below 3.15 GHz (scan end, 10% past the limit) | every corner, -40 and 125 C | 2bb6230 | transistors, divider bench | met |
| `divider_high_edge`: divides by two up to | at least 5.5 GHz | above 6.05 GHz (scan end, 10% past the limit) | every corner, -40 and 125 C | 2bb6230 | transistors, divider bench | met |
| `divider_swing`: DIV2 swing into its load | at least 150 mV | 379.0 mV | ss, 125 C | 2bb6230 | transistors, divider bench | met |
| `divider_no_false_count`: chain rate below 3.5 GHz over its rate at 3.9 GHz | at most 0.98 | 0.8952 | ff, -40 C | 2bb6230 | transistors, divider bench | met |
| `divider_*_wires` (project): the four divider rows at 0.3 fF a net, 125 C | as above | 3.15 to 6.05 GHz (scan ends), 378.2 mV, 0.8951 | every corner | 2bb6230 | transistors, divider bench | met |
| `static_offset` (project): PFD and pump static phase offset | +-2.5 ps | +1.74 ps | ff | 2bb6230 | transistors, pump bench | met |
| `pump_icp_r` (project): Icp R over vdd, from tt 25 C | +-7% | -3.62% | ss | 2bb6230 | transistors, pump bench | met |
| `pump_mismatch` (project): up and down mismatch over the window | at most 3% | 2.14% | ss | 2bb6230 | transistors, pump bench | met |
| `pfd_reset_low`, `pfd_reset_high` (project): PFD reset pulse | 25 to 40 ps | 25.90 and 39.04 ps | ff -40 C and ss 125 C | 2bb6230 | transistors, pfd_reset deck | met |
| `div2_fast` (project): DIV2 at 5.5 GHz with its load divides by two | 1 | 1 | every corner, -40 and 125 C | 2bb6230 | transistors, div2_fast deck | met |
| `bias_settle` (project): bias settled after pd falls | at most 500 ns | 33.9 ns | ss, 125 C | 2bb6230 | transistors, bias_settle deck | met |
| `preset_settle` (project): vctrl preset from 0 V | at most 500 ns | 415.2 ns | ss, 125 C | 2bb6230 | transistors, preset_settle deck | met |
| `phase_spacing`: phase spacing error under mismatch | at most 2.5 ps | 3.516 ps, all 20 seeds placed, sigma 1.26 ps | ss, 20 seeds | 2e8c65b | transistors, spacing bench | pending, three attempts |
| `ring_start_mismatch` (project): seeds not at full swing after full power-down | at most 0 | 0 | ss, 20 seeds | 2e8c65b | transistors, spacing bench | met |
| `power`: the IP in lock, 5.0 GHz mode | at most 20 mW | 2.72 mW | tt | 2bb6230 | transistors, loop bench (ten-cycle check) | met |
| `lock_typical`: lock on transistors | locked | 1 | tt | 2bb6230 | transistors and model oscillator, loop bench | met |
| `lock_every_corner` | locked | 1 at tt, ss and ff | every corner | 2bb6230 | transistors and model oscillator, loop bench | met |
| `model_agreement`: settling run against the transistor check, 20 ps step | at most 20% | 2.87% | ff | 2bb6230 | loop bench, running start | met |
| `bandwidth_low`: least closed-loop bandwidth | at least 5 MHz | 6.02 MHz | ff, 4.0 GHz mode, R x1, C x0.8 | 2bb6230 | model, model bench | met |
| `bandwidth_high`: greatest closed-loop bandwidth | at most 20 MHz | 17.00 MHz | ss, 5.0 GHz mode | 2bb6230 | model, model bench | met |
| `peaking`: jitter-transfer peaking | at most 1.5 dB | 1.02 dB | ff, 4.0 GHz mode | 2bb6230 | model, model bench | met |
| `random_jitter`: 100 kHz to 100 MHz (stretch 4 ps) | at most 5 ps | 53.0 ps (estimate; 11.0 at tt, 10.9 at ss) | ff, 5.0 GHz mode | 2bb6230 | estimate from transistor .noise, ISF and the model's loop shaping | pending, three attempts |
| `reference_spur` (stretch) | at most -35 dBc | -114.5 dBc (estimate) | ss, 5.0 GHz mode | 2bb6230 | estimate from the fitted pump | met |
| `cold_start`: cold start to lock | under 8 us | 4.62 us | ss, 5.0 GHz mode | 2bb6230 | model with the logic, model bench | met |
| `thermal_ramp_lock`: -40 to 125 to -40 C, 100 us each way, with a ring drift added | locked | 0 at ss in the 5.0 GHz mode, 1 in the other eight ramps | every corner, band half a step off | 2bb6230 | model with the logic, model bench | pending |
| `tracking_step` | at most 35 ps | 9.7 ps | ss, 4.0 GHz mode | 2bb6230 | model with the logic, model bench | met |
| `logic_bench`, `logic_cases` | 0 failures, at least 10 cases | 0 of 18 |  | 2bb6230 | model with the logic, logic bench | met |
| `logic_reset`: unknown outputs after reset | 0 | 0 |  | 2bb6230 | Icarus, reset bench | met |
| `flow_routing`: routing violations | 0 | 0 | slow and fast | 2bb6230 | OpenROAD flow, flow bench | met |
| `flow_setup`: worst setup slack, 5% derate | at least 0 ps | 1527.45 ps | slow | 2bb6230 | OpenROAD flow, flow bench | met |
| `flow_hold`: worst hold slack, 5% derate | at least 0 ps | 22.57 ps | fast | 2bb6230 | OpenROAD flow, flow bench | met |

Four planted faults go with the rows they test, each a patch that the sign-off applies to a copy: both DIV2
latches clocked in phase (`tests/faults/div2_in_phase.patch`) must fail `div2_fast`, a short deck that clocks
DIV2 at 5.5 GHz with its real load, the pump's unit mirror doubled (`tests/faults/pump_mirror_doubled.patch`)
`bandwidth_high` through the fitted model, the drift tracker's sign reversed (`tests/faults/tracker_sign.patch`)
the logic bench, and timing repair switched off in the logic's flow (`tests/faults/flow_hold_repair_off.patch`)
`flow_hold`. In the whole run of 2bb6230 all four were caught.

Setting up and running
----------------------

kobring needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, OpenVAF, Verilator
(with ngspice's vlnggen), Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME` with
OpenROAD and KLayout, Python 3 with NumPy and Matplotlib, and the `signoff` command, which is the project's
sign-off and a tool the project needs. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

On a fresh machine, the main job, a cold start and lock of the loop model at tt in the 5.0 GHz mode with its
plot (`build/start/cold_start_tt.png`, under a minute), is run with

    make setup start

and the tests with

    make test

`make` alone runs the same cold start. `make loop` runs the closed loop on transistors at tt (about 19
CPU-minutes), and `make signoff` the whole sign-off, as CI does (`.ci/run`). `make ring`, `make divider`,
`make spacing`, `make pump` and `make model` run one bench at one corner (`CORNER=ss` picks another), as do the
plain decks `make ring_start`, `make ring_preset`, `make ring_latch`, `make ring_powerdown`, `make bias_settle`, `make preset_settle`,
`make pfd_reset` and `make div2_fast`, which also run by hand with `ngspice -b benches/NAME.sp` from the project's root (see each
deck's opening lines). `benches/supply_settle.sp`, a record of the ring's supply after full power-down, runs
by hand only. `make logic` and `make reset` run the logic's benches, `make lint` reads the RTL in
Verilator and Yosys, and `make flow` takes the logic through the stock OpenROAD flow and redraws its layout.
`make fits` remakes the committed fits that the logic bench runs with, `make model-ramp` runs one thermal ramp
of the model (`MODE=0`, `1` or `2`), `make model-plots` draws the model's cold start and thermal ramp,
`make start-timing` tabulates the start-up at the three corners' fits, and `make phase-noise-plot` redraws the
phase noise by source at tt. `make wires` runs the block benches and the fits at both wire loads and writes
the tables of `doc/wires.rst`, `make crossings` runs the block benches at the four crossings, `make div2-sweep`
(`CWIRE=0.3e-15` for the doubled load, `RSCALE=0.8` or `1.2` for the ends of the R spread) records the split-load sweep, `make spacing-200` the 200-seed
phase-spacing run, `make ring-start-mismatch` the start of the spacing bench's 20 seeds from full
power-down at ff -40 C and tt, `make pump-mismatch` the bias, PFD and pump over 20 mismatch seeds at ss and
ff, and `make model-loop` the loop with every block behavioural. `make plots` redraws the
tuning curves and the lock transients from a sign-off run's folder (`RUN=...`).

Documents
---------

- `doc/datasheet.rst`: ports, registers, modes, start-up, power, results with their runs, and plots.
- `doc/design_review.rst`: the review of the plan and the test that covers each finding.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/ring.rst`, `doc/divider.rst`, `doc/loopblocks.rst`, `doc/buffers.rst`: block notes.
- `doc/corners.rst`, `doc/wires.rst`: the crossing corners and the doubled wire loads.
- `doc/logic.rst`, `doc/flow.rst`: the control logic, its registers, its co-simulation and its layout.
- `doc/model.rst`, `doc/fit.rst`, `doc/noise.rst`: the loop model, its fit and the noise budget.
