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
ff (0.735 V, −40 °C, R and C −20%), each block row at −40 and 125 °C and each project row at its own crossing
or wire load, with the run that made it. Block figures come from transistor-level schematic runs with
estimated wire loads (0.15 fF a net, 0.3 fF in the wire rows), model figures from the loop model fitted to
transistor decks of the blocks at the same corner. Random jitter and the spur are estimates from simulated
sensitivities and device noise. This revision carries the second cut of the ring, the quiet supply (unit-cell
trim DAC, filtered source gates, start-up timer), and DIV2, the pump and the PFD held inside the R and C spread
and at twice the wire load.

This revision is not signed off. The whole `.ci/run` of 0dd5528 on a clean clone with an empty HOME,
restricted to 2 cores (`taskset -c 0,1`) on an otherwise idle machine, exited 0 with `SIGNOFF OPEN` after
185.2 minutes and 367.2 CPU-minutes: spec 54 of 56 rows met, with `phase_spacing` and `tracking_burst` open,
and faults 4 of 4, with every row's figure as in the 8-core run of 89c6dae. The same benches took 125.3
minutes and 247.9 CPU-minutes in the 2-core run of d0b9a12; both are past the plan's 110 minutes on 2 cores
and CI's 120 (`ci_two_core_time` in `signoff/pending`). Each bench's time limit is now about three times its
longest run on 8 cores, after CI's run of c22c7a9 failed `flow_hold`, whose bench had used 0.99 of its limit
in the 8-core run (datasheet, Bench run times). The lock detector now keeps its band around the edge
difference at lock, and the loop model brings `fb_clk` to the logic 1 ns late, because `d_cosim` drops an
input change that comes just before another (failure notes, Feedback edges lost in the co-simulation). Both
caused the losses of lock without a slip, and the pump-mirror fault, whose copy gave no value at 0466344, is
caught again. The loop model's rows run six ramps a corner, from -40 and from 125 C in every mode with the
band from the search, the drift tracker waits 28 cycles after each step, and the project row `tracking_burst`
judges bursts of steps: it misses at ss and ff (52.60 and 46.19 ps from -40 C) and is open with three
attempts. `model_agreement` holds the loop model's own deck against the transistor check. The model and loop
benches take the corner's committed fit when its digest is current, and the model bench characterises again
only the parts of the fit whose files changed. The figures below are those of the run of d0b9a12, which
matched the runs named in the table in every row but the two flow rows. The reference spur, a stretch row,
carries three sigmas of the pump's mismatch over the seeds of `make pump-mismatch` and read -77.7 to -80.1 dBc
(model estimate), against -125.2 dBc or less for the nominal devices.

| Row | Limit | Figure | Where | Run | Source | Status |
|---|---|---|---|---|---|---|
| `ring_low_end` band 0 at the low window edge | at most 3.9 | 3.7344 GHz | ff, 125 C | a4295aa | transistors, ring bench | met |
| `ring_high_end` band 15 at the high window edge | at least 5 | 7.4017 GHz | ss, 125 C | a4295aa | transistors, ring bench | met |
| `ring_band_overlap` least overlap of adjacent bands | at least 33.4 | 49.48 % | ss, 125 C | a4295aa | transistors, ring bench | met |
| `trim_step` largest trim step | at most 0.05 | 0.0357 % | ss, -40 C | a4295aa | transistors, ring bench | met |
| `divider_low_edge` divides by two from | at most 3.5 | 3.15 GHz | tt, -40 C | a4295aa | transistors, divider bench | met |
| `divider_high_edge` divides by two up to | at least 5.5 | 6.05 GHz | tt, -40 C | a4295aa | transistors, divider bench | met |
| `divider_swing` DIV2 swing into its load | at least 150 | 447.4 mV | ss, 125 C | a4295aa | transistors, divider bench | met |
| `divider_no_false_count` chain rate below 3.5 GHz over its rate at 3.9 GHz | at most 0.98 | 0.8962 | ff, 125 C | a4295aa | transistors, divider bench | met |
| `phase_spacing` phase spacing error under mismatch, 20 seeds | at most 2.5 | 4.721 ps | ss | a4295aa | transistors, spacing bench | pending, three attempts |
| `power` the IP in lock, 5.0 GHz mode | at most 20 | 3.2613 mW | tt | a4295aa | transistors, loop bench (ten-cycle check) | met |
| `lock_typical` lock on transistors | at least 1 | 1 | tt | a4295aa | transistors and model oscillator, loop bench | met |
| `lock_every_corner` lock at every corner | at least 1 | 1 | tt | a4295aa | transistors and model oscillator, loop bench | met |
| `model_agreement` loop model's own deck against the transistor check, 20 ps step, each against its settled error | at most 20 | 14.26 % | tt | 0466344 | model against transistors, loop bench | met |
| `bandwidth_low` least closed-loop bandwidth | at least 5 | 5.457 MHz | ff | a4295aa | model, model bench | met |
| `bandwidth_high` greatest closed-loop bandwidth | at most 20 | 17.679 MHz | ss | a4295aa | model, model bench | met |
| `peaking` jitter-transfer peaking | at most 1.5 | 1.088 dB | ff | a4295aa | model, model bench | met |
| `random_jitter` 100 kHz to 100 MHz | at most 5 | 2.324 ps | ff | a4295aa | estimate from transistor .noise, ISF and the model's loop shaping | met |
| `cold_start` cold start to lock | at most 8 | 4.62 us | ss | a4295aa | model with the logic, model bench | met |
| `thermal_ramp_lock` from -40 and from 125 C to the other end and back, 100 us each way, every mode | at least 1 | 1 | every corner | 0466344 | model with the logic, model bench | met |
| `tracking_step` largest tracker step | at most 35 | 11.40 ps | ff | 0466344 | model with the logic, model bench | met |
| `tracking_burst` (project) largest burst of tracker steps less than 2 us apart | at most 35 | 52.60 ps | ss, 4.0 GHz from -40 C | 0466344 | model with the logic, model bench | pending, three attempts |
| `logic_bench` logic bench failures | at most 0 | 0 | tt | 0466344 | model with the logic, logic bench | met |
| `logic_cases` logic bench cases | at least 10 | 22 | tt | 0466344 | model with the logic, logic bench | met |
| `logic_reset` unknown outputs after reset | at most 0 | 0 | tt | a4295aa | Icarus, reset bench | met |
| `flow_routing` routing violations | at most 0 | 0 | tt | a4295aa | OpenROAD flow, flow bench | met |
| `flow_setup` worst setup slack, 5% derate | at least 0 | 1541.09 ps | tt | d0b9a12 | OpenROAD flow, flow bench | met |
| `flow_hold` worst hold slack, 5% derate | at least 0 | 22.09 ps | tt | d0b9a12 | OpenROAD flow, flow bench | met |
| `ring_start` (project) ring running after pd falls | at most 500 | 0.08291391 ns | ff, 125 C | a4295aa | transistors, ring_start deck | met |
| `ring_preset_high` (project) n4..n7 in full power-down, share of vring | at least 0.9 | 1.000007 | ss, -40 C | a4295aa | transistors, ring_preset deck | met |
| `ring_preset_low` (project) n0..n3 in full power-down, share of vring | at most 0.1 | 0.002151638 | ff, 125 C | a4295aa | transistors, ring_preset deck | met |
| `ring_latch_condition` (project) pair gx over stage gm at the common level | at least 0.146 | 0.2379808 | ss, -40 C | a4295aa | transistors, ring_latch deck | met |
| `pump_icp_r` (project) Icp R over vdd, from tt 25 C | at least -7, at most 7 | 3.553 % | ff | a4295aa | transistors, pump bench | met |
| `pump_mismatch` (project) up and down mismatch over the window | at most 3 | 0.524 % | ss | a4295aa | transistors, pump bench | met |
| `pfd_reset_low` (project) PFD reset pulse, least | at least 25 | 26.081 ps | ff, -40 C | a4295aa | transistors, pfd_reset deck | met |
| `pfd_reset_high` (project) PFD reset pulse, greatest | at most 40 | 35.6741 ps | ss, 125 C | a4295aa | transistors, pfd_reset deck | met |
| `static_offset` (project) PFD and pump static phase offset | at least -2.5, at most 2.5 | -1.49 ps | tt | a4295aa | transistors, pump bench | met |
| `bias_settle` (project) bias settled after pd falls, every load on it | at most 500 | 29.7947 ns | ss, 125 C | a4295aa | transistors, bias_settle deck | met |
| `preset_settle` (project) vctrl preset from 0 V | at most 500 | 415.203 ns | ss, 125 C | a4295aa | transistors, preset_settle deck | met |
| `div2_fast` (project) DIV2 at 5.5 GHz with its load divides by two | at least 1 | 1 | tt, -40 C | a4295aa | transistors, div2_fast deck | met |
| `ring_start_mismatch` (project) seeds not at full swing after full power-down | at most 0 | 0 | ss | a4295aa | transistors, spacing bench | met |
| `ring_band_overlap_fast_high_rc` (project) ring_band_overlap at ff, -40 C, R and C x1.2 | at least 33.4 | 56.17 % | ff R and C x1.2, -40 C | a4295aa | transistors, ring bench | met |
| `trim_step_fast_high_rc` (project) trim_step at ff, -40 C, R and C x1.2 | at most 0.05 | 0.0323 % | ff R and C x1.2, -40 C | a4295aa | transistors, ring bench | met |
| `divider_low_edge_wires` (project) divider_low_edge at 0.3 fF a net, 125 C | at most 3.5 | 3.15 GHz | tt 0.3 fF, 125 C | a4295aa | transistors, divider bench | met |
| `divider_high_edge_wires` (project) divider_high_edge at 0.3 fF a net, 125 C | at least 5.5 | 6.05 GHz | tt 0.3 fF, 125 C | a4295aa | transistors, divider bench | met |
| `divider_swing_wires` (project) divider_swing at 0.3 fF a net, 125 C | at least 150 | 446.7 mV | ss 0.3 fF, 125 C | a4295aa | transistors, divider bench | met |
| `divider_no_false_count_wires` (project) divider_no_false_count at 0.3 fF a net, 125 C | at most 0.98 | 0.8963 | ff 0.3 fF, 125 C | a4295aa | transistors, divider bench | met |
| `pump_icp_r_slow_low_rc` (project) pump_icp_r at ss, R and C x0.8 | at least -7, at most 7 | -2.654 % | ss R and C x0.8 | a4295aa | transistors, pump bench | met |
| `pump_mismatch_slow_low_rc` (project) pump_mismatch at ss, R and C x0.8 | at most 3 | 0.564 % | ss R and C x0.8 | a4295aa | transistors, pump bench | met |
| `static_offset_fast_high_rc` (project) static_offset at ff, R and C x1.2 | at least -2.5, at most 2.5 | -1.58 ps | ff R and C x1.2 | a4295aa | transistors, pump bench | met |
| `static_offset_wires` (project) static_offset at 0.3 fF a net | at least -2.5, at most 2.5 | -1.84 ps | ff 0.3 fF | a4295aa | transistors, pump bench | met |
| `pfd_reset_low_wires` (project) PFD reset pulse at 0.3 fF, least | at least 25 | 27.7447 ps | ff 0.3 fF, -40 C | a4295aa | transistors, pfd_reset deck | met |
| `pfd_reset_high_wires` (project) PFD reset pulse at 0.3 fF, greatest | at most 40 | 39.2851 ps | ss 0.3 fF, 125 C | a4295aa | transistors, pfd_reset deck | met |
| `divider_low_edge_slow_low_r` (project) divider_low_edge at ss, 125 C, R x0.8, C x0.8 and x1.2 | at most 3.5 | 3.15 GHz | ss R and C x0.8, 125 C | a4295aa | transistors, divider bench | met |
| `divider_high_edge_slow_low_r` (project) divider_high_edge at ss, 125 C, R x0.8, C x0.8 and x1.2 | at least 5.5 | 6.05 GHz | ss R and C x0.8, 125 C | a4295aa | transistors, divider bench | met |
| `divider_swing_slow_low_r` (project) divider_swing at ss, 125 C, R x0.8, C x0.8 and x1.2 | at least 150 | 336.7 mV | ss R x0.8, C x1.2, 125 C | a4295aa | transistors, divider bench | met |
| `divider_no_false_count_slow_low_r` (project) divider_no_false_count at ss, 125 C, R x0.8, C x0.8 and x1.2 | at most 0.98 | 0.8934 | ss R x0.8, C x1.2, 125 C | a4295aa | transistors, divider bench | met |

Four planted faults go with the rows they test, each a patch that the sign-off applies to a copy: both DIV2
latches clocked in phase (`tests/faults/div2_in_phase.patch`) must fail `div2_fast`, a short deck that clocks
DIV2 at 5.5 GHz with its real load, the pump's unit mirror doubled (`tests/faults/pump_mirror_doubled.patch`)
`bandwidth_high` through the fitted model, the drift tracker's sign reversed (`tests/faults/tracker_sign.patch`)
the logic bench, and timing repair switched off in the logic's flow (`tests/faults/flow_hold_repair_off.patch`)
`flow_hold`. In the whole runs of b9e24ad, 013ee76 and d0b9a12 all four were caught.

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
`make fits` remakes the committed fits that the logic bench runs with (each carries a digest of the netlists
and the fit bench, and a stale one fails the logic bench and the unit tests), `make model-ramp` runs one
thermal ramp of the model (`CORNER=tt`, `ss` or `ff`, `MODE=0`, `1` or `2`, `START=-40` or `125`),
`make model-plots` draws the model's cold start and thermal ramp,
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
