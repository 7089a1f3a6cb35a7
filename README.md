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
`spice/`, and `spice/kobring_top.sp` wires them. The control logic (`rtl/`, SystemVerilog on the reference clock)
holds the registers, the start-up sequencer with the band search, the lock and loss-of-lock detector and the drift
tracker. The loop model is an ngspice deck written by `kobring/model.py`: a Verilog-A oscillator
(`model/loop_vco.va`, compiled with OpenVAF), XSPICE dividers and PFD, the fitted pump, the real filter and the
logic itself in `d_cosim` through Verilator, fitted per corner by `benches/fit.py`. The behavioural stand-ins of
the transistor blocks, which closed the loop before the transistors did, are also in `model/`.

Results
-------

The table gives the worst figure of the sign-off run of commit a0c22ab (`signoff run signoff/kobring.toml`, as
`.ci/run` runs it, on a clean clone with an empty HOME). It covers the corners tt (0.70 V, 25 °C), ss (0.665 V,
125 °C, R and C +20%) and ff (0.735 V, −40 °C, R and C −20%), each block row at −40 and 125 °C. Block figures come
from transistor-level schematic runs with estimated wire loads (0.15 fF a net). Model figures come from the loop
model fitted by the model bench to transistor decks of the blocks at the same corner. Random jitter and the spur
are estimates from simulated sensitivities and device noise (the kit's model cards carry no noise parameters, so
BSIM-CMG's defaults apply). This revision is not signed off: rows not met and parts not built are listed, with
their reasons, in `signoff/pending`.

That run's spec rows took 71.5 minutes on 8 cores (loop bench 46 to 59 minutes a corner), over the 60 that
the plan allows, which is listed in `signoff/pending`.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Band 0 at the low window edge (`ring_low_end`) | at most 3.9 GHz | 3.685 GHz | ff, −40 °C | transistors, ring bench | met |
| Band 15 at the high window edge (`ring_high_end`) | at least 5.0 GHz | 5.975 GHz | ss, 125 °C | transistors, ring bench | met |
| Least overlap of adjacent bands (`ring_band_overlap`) | at least 33.4% | 48.38% | ss, 125 °C | transistors, ring bench | met |
| Largest trim step (`trim_step`) | at most 0.05% | 0.0306% | ss, −40 °C | transistors, ring bench | met |
| Ring start after pd falls (`ring_start`, project) | at most 500 ns | 0.186 ns | ss, 125 °C | transistors, ring bench | met |
| Divider divides from (`divider_low_edge`) | at most 3.5 GHz | below 2.0 GHz (end of the scan) | every corner, −40 and 125 °C | transistors, divider bench | met |
| Divider divides up to (`divider_high_edge`) | at least 5.5 GHz | above 10.0 GHz (end of the scan) | every corner, −40 and 125 °C | transistors, divider bench | met |
| DIV2 swing into its load (`divider_swing`) | at least 150 mV | 379.0 mV | ss, 125 °C | transistors, divider bench | met |
| Chain rate below 3.5 GHz over its rate at 3.9 GHz (`divider_no_false_count`) | at most 0.98 | 0.8974 | ff, 125 °C | transistors, divider bench | met |
| Divider rows at twice the wire load, 125 °C (`divider_*_wires`, project) | as the four rows above | 2.0 to 10.0 GHz, 378.2 mV, 0.8974 | every corner, 0.3 fF a net | transistors, divider bench | met |
| Static phase offset of PFD and pump (`static_offset`, project) | ±2.5 ps | +1.74 ps | ff | transistors, pump bench | met |
| Icp·R over vdd, departure from tt 25 °C (`pump_icp_r`, project) | ±7% | −3.62% | ss | transistors, pump bench | met |
| Pump up/down mismatch across the window (`pump_mismatch`, project) | at most 3% | 2.14% | ss | transistors, pump bench | met |
| PFD reset pulse (`pfd_reset_low`, `pfd_reset_high`, project) | 25 to 40 ps | 26.0 and 39.2 ps | ff and ss | transistors, pump bench | met |
| Bias settling after pd (`bias_settle`, project) | at most 500 ns | 34.0 ns | ss | transistors, pump bench | met |
| vctrl preset from 0 V (`preset_settle`, project) | at most 500 ns | 414.1 ns | ss | transistors, pump bench | met |
| Phase spacing (`phase_spacing`) | at most 2.5 ps | no figure: 4 of 20 seeds found no 5.0 GHz point; 18.6 ps over the other 16 | ss | schematic, spacing bench | pending |
| Power of the IP in lock, 5.0 GHz mode (`power`) | at most 20 mW | 2.20 mW | tt | transistors, loop bench (ten-cycle check) | met |
| Lock on transistors at tt (`lock_typical`) | locked | 1 | tt | transistors, loop bench in the two-run form | met |
| Lock on transistors at every corner (`lock_every_corner`) | locked | 1 at tt, ss and ff | every corner | transistors, loop bench in the two-run form | met |
| Model against transistors on the 20 ps step (`model_agreement`) | at most 20% | 17.2% | ss | loop bench, settling run (loop model's oscillator and dividers) against the transistor check | met |
| Least closed-loop bandwidth (`bandwidth_low`) | at least 5 MHz | 5.76 MHz | ff, 4.0 GHz mode, R and C at 0.8 of nominal, Kvco at 125 °C | model, model bench | met |
| Greatest closed-loop bandwidth (`bandwidth_high`) | at most 20 MHz | 15.26 MHz | ss, 5.0 GHz mode, R at 1.0 and C at 1.2 of nominal, Kvco at −40 °C | model, model bench | met |
| Jitter-transfer peaking (`peaking`) | at most 1.5 dB | 0.88 dB | ff, 4.0 GHz mode, R and C at 0.8 of nominal, Kvco at 125 °C | model, model bench | met |
| Random jitter, 100 kHz to 100 MHz (`random_jitter`; stretch 4 ps) | at most 5 ps | 10.85 ps (estimate) | tt, 4.0 GHz mode | estimate: transistor `.noise` and ISF, model loop shaping | pending |
| Reference spur (`reference_spur`, stretch) | at most −35 dBc | −117.3 dBc (estimate) | ss, 5.0 GHz mode | estimate from the fitted pump | met |
| Cold start to lock (`cold_start`) | under 8 µs | 4.76 µs | ss, 5.0 GHz mode | model with the logic in d_cosim, model bench | met |
| Lock through −40 → 125 → −40 °C, 100 µs each way (`thermal_ramp_lock`) | locked | 1 in every mode at every corner | band half a step off centre | model with the logic, model bench | met |
| Largest phase step from one tracker step (`tracking_step`) | at most 35 ps | 9.4 ps | ss, 4.0 GHz mode | model with the logic, model bench | met |
| Logic bench failures (`logic_bench`) | 0 | 0 of 17 cases | | model with the logic in d_cosim, logic bench | met |
| Logic bench cases (`logic_cases`) | at least 10 | 17 | | logic bench | met |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | | Icarus, reset bench | met |
| OpenROAD flow of the logic (`flow_routing`, `flow_setup`, `flow_hold`) | see the specification | not built yet | | | pending |

Random jitter misses by a factor of two. The noise budget (`kobring/noise.py`, run by the model bench at each
corner) puts 97 to 99% of it on noise current into the ring's supply node, from the trim DAC's output gate and
from pbias. RC filters on those two gates brought the estimate to 3.3 to 3.8 ps at every corner in the sign-off
run of dfc6318, but the loop bench's transistor check then failed at tt, so they were taken out again; the
attempts are in `doc/noise.rst` and `signoff/pending`.

The loop bench uses the specification's two-run form, because 250 ns of the whole IP would take hours at the
2 ps step that the kit's models need. The preset searches band and vctrl for 5.0 GHz on the whole IP with the
pump off, and measures there the reference buffer's delay and the rise time of the counter's fb_clk. Ten
reference cycles of the whole IP on transistors then start in lock with the reference stepped 20 ps late, and
a settling run of 250 ns keeps the bias, PFD, pump, filter and comparators on transistors around the loop
model's oscillator (`model/loop_vco.va`) and XSPICE dividers, fitted to the preset at that corner (frequency
and gain at the preset's band and trim, feedback edge rise time, and a start that puts its feedback edge on
the preset's). The check and the settling run go side by side. In the sign-off run of a0c22ab:

| Corner | Band, vctrl | Check starts at | Check ends at | Settled error, spread | Agreement | CPU, wall (min) |
|---|---|---|---|---|---|---|
| tt | 11, 0.3349 V | −20.54 ps | −2.25 ps | +0.13 ps, 0.06 ps | 7.8% | 51.1, 46.1 |
| ss | 14, 0.3254 V | −18.66 ps | +0.20 ps | +2.03 ps, 0.37 ps | 17.2% | 48.2, 50.7 |
| ff | 6, 0.3327 V | −19.18 ps | −0.29 ps | +1.09 ps, 0.17 ps | 5.4% | 63.5, 58.6 |

Every check counted exactly one feedback edge a reference cycle and moved vctrl against the error. The
check starts within 1.4 ps of the intended −20 ps. The static offset that the settling run ends on follows the
pump bench's `static_offset_ps` (−1.62, +1.36 and +1.74 ps at tt, ss and ff).

![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Lock transient at ss](doc/plots/lock_transient_ss.png)
![Lock transient at ff](doc/plots/lock_transient_ff.png)

Three planted faults go with the rows they test: both DIV2 latches clocked in phase
(`tests/faults/div2_in_phase.patch`) fail `divider_high_edge`, the pump's unit mirror doubled
(`tests/faults/pump_mirror_doubled.patch`) fails `bandwidth_high` through the fitted model, and the drift
tracker's sign reversed (`tests/faults/tracker_sign.patch`) fails the logic bench (2 of 17 cases fail with it,
among them the tracker case, whose trim falls by 468 codes). In the CI run of 40267d7 the DIV2 and pump
faults were caught, but the tracker fault was not: the logic bench printed its two failures and then exited
with 1, which the sign-off reads as no value. The bench now exits 0 once it has printed its figures, and a
hand run of it on a copy with the fault applied gave `failures = 2`.

Crossings and doubled wire loads
--------------------------------

The block benches were also run outside CI at four crossings of the specification's ranges
(`doc/corners.rst`, `make crossings`): slow and cold, fast and hot at 0.665 V, and R and C at 0.8 against
slow devices and at 1.2 against fast ones. Four misses are not mended and are listed in `signoff/pending`
with their figures. At ff and −40 °C with R and C at 1.2 the trim DAC's regulator rings at about 170 MHz
and the band overlap reads −3.6%; a 10 kΩ resistor in series with its Miller capacitor cured that in the
ring bench (overlap 61.7%), but with it the loop bench's transistor check at tt drifted past zero and
failed its sign check (CI run of 5ffe7e2), so it was taken out again. DIV2 stops dividing at ss and
125 °C with R at 0.9 of nominal or below, the pump's current falls 15% short at ss and 125 °C with R and C
at 0.8, and the static offset reaches +3.6 ps at ff with R and C at 1.2.

Nothing analog is drawn on ASAP7, so the layout step is stood in for by doubling the wire load on every net
from 0.15 to 0.3 fF (`doc/wires.rst`, `make wires`, run at cbfc0da, each corner at its own temperature).
Margins are the distance from the limit as a share of it, worst over the corners:

| Row | Margin at 0.15 fF | Margin at 0.3 fF | Change |
|---|---|---|---|
| `ring_low_end` | +5.5% | +5.4% | −0.1% |
| `ring_high_end` | +19.5% | +17.4% | −2.4% |
| `ring_band_overlap` | +44.9% | +52.8% | +2.2% |
| `trim_step` | +45.0% | +44.6% | −0.4% |
| `divider_low_edge`, `divider_high_edge` | +42.9%, +81.8% (scan ends) | +42.9%, +81.8% | 0 |
| `divider_swing` | +152.7% | +152.1% | −1.1% |
| `divider_no_false_count` | +8.4% | +8.4% | 0 |
| `pump_icp_r`, `pump_mismatch` | +48.3%, +28.8% | +48.3%, +28.8% | 0 |
| `pfd_reset_low` | +4.0% | +43.6% | +39.6% |
| `pfd_reset_high` | +2.0% | −28.7% (51.5 ps at ss) | −32.2% |
| `static_offset` | +30.4% | −11.2% (+2.78 ps at tt) | −46.4% |
| `bias_settle`, `preset_settle` | +93.2%, +17.2% | +93.2%, +17.2% | 0 |

The divider's four rows hold at 0.3 fF and 125 °C at every corner (swing 413.1, 378.2 and 416.8 mV at tt, ss
and ff), are held so in CI (`divider_*_wires`), and the 4:1 split of its loads still holds at 0.3 fF
(`doc/divider.rst`). The PFD's reset pulse and the static offset miss at 0.3 fF: every gate of the reset
loop drives one to four fins, so the added load lengthens the pulse by 23 to 31%. Both are listed in
`signoff/pending`. The ring's range at 0.3 fF moves by under 2%; an extracted ring at 0.8 of its schematic
frequency still reaches every mode with the trim raised, but the range covers a spread of only 1.24:1, not
the 0.45 to 0.8 seen on other kits (`doc/wires.rst`).

Setting up and running
----------------------

kobring needs ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, OpenVAF, Verilator
(with ngspice's vlnggen), Icarus Verilog, Yosys with read_slang, Python 3 with NumPy, and the `signoff` command,
which is the project's sign-off. Only a sign-off run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

On a fresh machine, the closed loop at the typical corner is run with

    make setup loop

and the tests with

    make test

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). `make ring`, `make divider`, `make spacing`,
`make pump` and `make model` run one bench at one corner (`CORNER=ss` picks another), and `make logic` and
`make reset` run the logic's benches. `make lint` reads the RTL in Verilator and Yosys. `make fits` remakes the
committed fits that the logic bench runs with, `make model-ramp` runs one thermal ramp of the model
(`MODE=0`, `1` or `2`), and `make phase-noise-plot` redraws the phase noise by source at tt. `make wires` runs the block benches and the fits at both wire loads and writes the tables of `doc/wires.rst`, `make crossings` runs the block benches at the four crossings, and `make div2-sweep` (`CWIRE=0.3e-15` for the doubled load) records the split-load
sweep, `make spacing-200` the 200-seed phase-spacing run, and `make model-loop` the loop with every block
behavioural. `make plots` redraws the tuning curves and the lock transients from a sign-off run's folder
(`RUN=...`).

Documents
---------

- `doc/datasheet.rst`: ports, modes, figures and the start-up sequence.
- `doc/design_review.rst`: the review of the plan and the test that covers each finding.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/ring.rst`, `doc/divider.rst`, `doc/loopblocks.rst`, `doc/buffers.rst`: block notes.
- `doc/corners.rst`, `doc/wires.rst`: the crossing corners and the doubled wire loads.
- `doc/logic.rst`: the control logic, its registers and its co-simulation.
- `doc/model.rst`, `doc/fit.rst`, `doc/noise.rst`: the loop model, its fit and the noise budget.
