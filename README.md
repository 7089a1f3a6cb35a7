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
BIAS: beta multiplier ─► RING, DIV2, WCOMP, TRIM;  V/R leg ─► CP
```

The ring is four pseudo-differential stages on a current-fed supply, with a 4-bit capacitor band bank and a
segmented current-DAC fine trim. Its cross-coupled pairs hold it out of the even loop's common-mode latch, and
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
are estimates from simulated sensitivities and device noise. This revision is not signed off: the sign-off
run of e6b083d ended `SIGNOFF OPEN`, with 37 of 40 rows met and all four planted faults caught, in 37.0
minutes and 227.4 CPU-minutes on 8 cores. Its rows are those of the sign-off run of f10da6a, with the same
figures, plus `ring_start_mismatch` and the spacing bench's new start and loads. The spacing bench of this
revision, run alone at c341555 (`signoff sim`, three cores of a shared machine), took 55.8 CPU-minutes and
gave the two spacing rows below. Whole runs of `.ci/run` of
eb158b3 (the earlier spacing bench) took 19.1 minutes and 110.4 CPU-minutes on 8 cores and 60.1 minutes and
116.2 CPU-minutes restricted to 2 cores; this revision has not been run on 2 cores (datasheet, Bench run
times). The three open rows, `phase_spacing`, `ring_start_mismatch` and `random_jitter`, and the parts not
built are listed, with their reasons, in `signoff/pending`.

| Row | Limit | Figure | Where | Run | Source | Status |
|---|---|---|---|---|---|---|
| `ring_low_end`: band 0 at the low window edge | at most 3.9 GHz | 3.694 GHz | ff, -40 C | f10da6a | transistors, ring bench | met |
| `ring_high_end`: band 15 at the high window edge | at least 5.0 GHz | 5.975 GHz | ss, 125 C | f10da6a | transistors, ring bench | met |
| `ring_band_overlap`: least overlap of adjacent bands | at least 33.4% | 48.57% | ss, 125 C | f10da6a | transistors, ring bench | met |
| `trim_step`: largest trim step | at most 0.05% | 0.0308% | ss, -40 C | f10da6a | transistors, ring bench | met |
| `ring_start` (project): ring running after pd falls | at most 500 ns | 0.186 ns | ss, 125 C | f10da6a | transistors, ring_start deck | met |
| `divider_low_edge`: divides by two from | at most 3.5 GHz | below 3.15 GHz (scan end, 10% past the limit) | every corner, -40 and 125 C | f10da6a | transistors, divider bench | met |
| `divider_high_edge`: divides by two up to | at least 5.5 GHz | above 6.05 GHz (scan end, 10% past the limit) | every corner, -40 and 125 C | f10da6a | transistors, divider bench | met |
| `divider_swing`: DIV2 swing into its load | at least 150 mV | 379.0 mV | ss, 125 C | f10da6a | transistors, divider bench | met |
| `divider_no_false_count`: chain rate below 3.5 GHz over its rate at 3.9 GHz | at most 0.98 | 0.8952 | ff, -40 C | f10da6a | transistors, divider bench | met |
| `divider_*_wires` (project): the four divider rows at 0.3 fF a net, 125 C | as above | 3.15 to 6.05 GHz (scan ends), 378.2 mV, 0.8951 | every corner | f10da6a | transistors, divider bench | met |
| `static_offset` (project): PFD and pump static phase offset | +-2.5 ps | +1.74 ps | ff | f10da6a | transistors, pump bench | met |
| `pump_icp_r` (project): Icp R over vdd, from tt 25 C | +-7% | -3.62% | ss | f10da6a | transistors, pump bench | met |
| `pump_mismatch` (project): up and down mismatch over the window | at most 3% | 2.14% | ss | f10da6a | transistors, pump bench | met |
| `pfd_reset_low`, `pfd_reset_high` (project): PFD reset pulse | 25 to 40 ps | 25.90 and 39.04 ps | ff -40 C and ss 125 C | f10da6a | transistors, pfd_reset deck | met |
| `div2_fast` (project): DIV2 at 5.5 GHz with its load divides by two | 1 | 1 | every corner, -40 and 125 C | f10da6a | transistors, div2_fast deck | met |
| `bias_settle` (project): bias settled after pd falls | at most 500 ns | 33.9 ns | ss, 125 C | f10da6a | transistors, bias_settle deck | met |
| `preset_settle` (project): vctrl preset from 0 V | at most 500 ns | 414.0 ns | ss, 125 C | f10da6a | transistors, preset_settle deck | met |
| `phase_spacing`: phase spacing error under mismatch | at most 2.5 ps | no figure (3 of 20 seeds latched after full power-down, 2 not placed), 11.6 ps over the other 15 | ss, 20 seeds | c341555 | transistors, spacing bench | pending, three attempts |
| `ring_start_mismatch` (project): seeds not at full swing after full power-down | at most 0 | 3 | ss, 20 seeds | c341555 | transistors, spacing bench | pending |
| `power`: the IP in lock, 5.0 GHz mode | at most 20 mW | 2.20 mW | tt | f10da6a | transistors, loop bench (ten-cycle check) | met |
| `lock_typical`: lock on transistors | locked | 1 | tt | f10da6a | transistors and model oscillator, loop bench | met |
| `lock_every_corner` | locked | 1 at tt, ss and ff | every corner | f10da6a | transistors and model oscillator, loop bench | met |
| `model_agreement`: settling run against the transistor check, 20 ps step | at most 20% | 14.32% | ss | f10da6a | loop bench | met |
| `bandwidth_low`: least closed-loop bandwidth | at least 5 MHz | 5.76 MHz | ff, 4.0 GHz mode, R and C at 0.8 | f10da6a | model, model bench | met |
| `bandwidth_high`: greatest closed-loop bandwidth | at most 20 MHz | 15.26 MHz | ss, 5.0 GHz mode | f10da6a | model, model bench | met |
| `peaking`: jitter-transfer peaking | at most 1.5 dB | 0.88 dB | ff, 4.0 GHz mode | f10da6a | model, model bench | met |
| `random_jitter`: 100 kHz to 100 MHz (stretch 4 ps) | at most 5 ps | 10.83 ps (estimate) | tt, 4.0 GHz mode | f10da6a | estimate from transistor .noise, ISF and the model's loop shaping | pending, three attempts |
| `reference_spur` (stretch) | at most -35 dBc | -117.4 dBc (estimate) | ss, 5.0 GHz mode | f10da6a | estimate from the fitted pump | met |
| `cold_start`: cold start to lock | under 8 us | 4.76 us | ss, 5.0 GHz mode | f10da6a | model with the logic, model bench | met |
| `thermal_ramp_lock`: -40 to 125 to -40 C, 100 us each way | locked | 1 in every mode | every corner, band half a step off | f10da6a | model with the logic, model bench | met |
| `tracking_step`: phase step of one tracker step | at most 35 ps | 9.4 ps | ss, 4.0 GHz mode | f10da6a | model with the logic, model bench | met |
| `logic_bench`, `logic_cases` | 0 failures, at least 10 cases | 0 of 17 |  | f10da6a | model with the logic, logic bench | met |
| `logic_reset`: unknown outputs after reset | 0 | 0 |  | f10da6a | Icarus, reset bench | met |
| `flow_routing`: routing violations | 0 | 0 | slow and fast | f10da6a | OpenROAD flow, flow bench | met |
| `flow_setup`: worst setup slack, 5% derate | at least 0 ps | 1527.45 ps | slow | f10da6a | OpenROAD flow, flow bench | met |
| `flow_hold`: worst hold slack, 5% derate | at least 0 ps | 22.57 ps | fast | f10da6a | OpenROAD flow, flow bench | met |

Four planted faults go with the rows they test, each a patch that the sign-off applies to a copy: both DIV2
latches clocked in phase (`tests/faults/div2_in_phase.patch`) must fail `div2_fast`, a short deck that clocks
DIV2 at 5.5 GHz with its real load, the pump's unit mirror doubled (`tests/faults/pump_mirror_doubled.patch`)
`bandwidth_high` through the fitted model, the drift tracker's sign reversed (`tests/faults/tracker_sign.patch`)
the logic bench, and timing repair switched off in the logic's flow (`tests/faults/flow_hold_repair_off.patch`)
`flow_hold`. In the sign-off run of f10da6a all four were caught.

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
deck's opening lines). `make logic` and `make reset` run the logic's benches, `make lint` reads the RTL in
Verilator and Yosys, and `make flow` takes the logic through the stock OpenROAD flow and redraws its layout.
`make fits` remakes the committed fits that the logic bench runs with, `make model-ramp` runs one thermal ramp
of the model (`MODE=0`, `1` or `2`), `make model-plots` draws the model's cold start and thermal ramp,
`make start-timing` tabulates the start-up at the three corners' fits, and `make phase-noise-plot` redraws the
phase noise by source at tt. `make wires` runs the block benches and the fits at both wire loads and writes
the tables of `doc/wires.rst`, `make crossings` runs the block benches at the four crossings, `make div2-sweep`
(`CWIRE=0.3e-15` for the doubled load) records the split-load sweep, `make spacing-200` the 200-seed
phase-spacing run, `make ring-start-mismatch` the start of the spacing bench's 20 seeds from full
power-down at ff -40 C and tt, and `make model-loop` the loop with every block behavioural. `make plots` redraws the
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
