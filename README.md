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

RESULTS_TABLE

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
