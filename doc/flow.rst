Logic layout
============

The control logic (``kobring_ctrl`` and the modules under it in ``rtl/``) goes through the stock
OpenROAD flow (ORFS) for ASAP7 with no change to the flow itself. The repository holds only the design's
settings (``flow/config.mk``), its constraints (``flow/constraint.sdc``), a report hook
(``flow/corner_slack.tcl``) and ``flow/run.sh``, which points ORFS at a work folder outside the
repository and runs it to the ``finish`` target. ORFS reads the SystemVerilog with its slang front end.
``make flow`` runs it into ``build/flow`` and redraws the layout picture from the GDS.

Clocks and constraints
----------------------

The SDC is in ps and fF, the units of the ASAP7 Liberty files.

.. list-table:: Clocks
   :header-rows: 1

   * - clock
     - port
     - period
     - note
   * - ``ref_clk``
     - ``ref_clk``
     - 4000 ps
     - the 250 MHz reference, which clocks every flop except the Gray counter
   * - ``fb_clk``
     - ``fb_clk``
     - 2500 ps
     - the divided ring, at most 6.1 GHz over 16 (381 MHz) on band 15

Both clocks carry an uncertainty of 20 ps for setup and 10 ps for hold. A derate of 0.95 early and
1.05 late is set on cell and net delays alike.

.. list-table:: Ports
   :header-rows: 1

   * - ports
     - constraint
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``
     - input delay on ``ref_clk`` of 1000 ps (max) and 80 ps (min), driven by ``BUFx2_ASAP7_75t_R``
   * - ``rst_n``, ``win_hi``, ``win_lo``
     - asynchronous, each into a two-flop synchroniser: wire delay bounded to 2000 ps, no hold check
   * - every output
     - output delay on ``ref_clk`` of 1000 ps (max) and 0 ps (min), 4 fF load

The Gray count crosses from ``fb_clk`` to ``ref_clk``. Its paths are bounded to one ``fb_clk`` period
(2500 ps) with clock latency left out and have no hold check, so that the bits of one sample are at most
one count apart. No path runs from ``ref_clk`` into ``fb_clk``, because the counter's own reset is
synchronised from ``rst_n``.

Corners and repair
------------------

Synthesis maps at the slow corner (``CORNER = WC``). Placement, clock tree and routing repair see both
corners at once (``CORNERS = slow fast``, with the platform's WC and BC NLDM files). Hold is repaired
with a margin of 20 ps (``HOLD_SLACK_MARGIN``) after clock tree synthesis and again after global
routing. The register-bus inputs need this repair because the clock tree adds up to about 125 ps of
latency (slow corner) against their 80 ps minimum input delay.

The stock final report gives the worst slack over both corners only. ``flow/corner_slack.tcl`` is
hooked in after it (``POST_FINAL_REPORT_TCL``) and writes ``6_corner_slack.rpt``, the worst slack of
each path group at each corner, in the same session, on the routed design with its extracted
parasitics, propagated clocks, the flow's SDC and the derate.

Note that the stock platform's fast SIMPLE library has XOR, XNOR and half-adder arcs that the slow one
lacks, so OpenSTA warns (STA-1111) at every step that reads both. We have not checked how those arcs
are timed at the slow corner.

Floorplan
---------

The core is placed at 30 % utilisation with a 2 µm margin and a placement density of 0.5, which gives
a die of 29.0 µm by 29.0 µm. Synthesis gives 1451 cells. After repair the routed block holds 1765
cells besides fill and taps, 191 of them flops, 197 ties and 187 repair buffers, in 216 µm² of cell
area (35 % of the core).

Results
-------

The figures below come from one run of the sign-off bench at commit 498088f
(``signoff sim`` of the bench ``flow``, one job), on the routed layout with extracted parasitics.

.. list-table:: Routed layout, bench run at 498088f
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
   * - slow
     - 1527.45 ps
     - 24.72 ps
   * - fast
     - 1782.09 ps
     - 22.57 ps

The detailed router left no violation (233 after its first iteration, 0 after the fourth). The worst
setup path is in ``ref_clk`` at the slow corner and the worst hold path in ``ref_clk`` at the fast
corner. Hold repair after clock tree synthesis inserted 38 buffers for 40 endpoints, and global
routing found no hold violation left.

The flow took 670 s of wall time and 1016 s of CPU at two threads. Detailed routing is 362 s of it and
global routing, most of which is pin access, 62 s. At four threads, which ``flow/run.sh`` uses where it is
given four cores or more (on fewer it takes as many threads as ``nproc`` gives), the
same flow took 516 s of wall time and 1071 s of CPU (``flow/run.sh`` by hand at 0997c4b), with detailed
routing at 243 s, and every slack came out the same to the last digit. Every other step takes 26 s or less. Steps with
nothing to do here, such as macro placement, still take about 10 s, the start-up of an OpenROAD session
with both corners' Liberty files.

.. figure:: plots/logic_layout.png
   :width: 60 %

   Routed layout of ``kobring_ctrl`` (29.0 µm square), drawn from ``6_final.gds`` of the bench run at 498088f.

Sign-off bench
--------------

``benches/flow.py`` is the sign-off bench. It runs the whole flow in its own folder from a clean start,
reads the detailed router's last violation count from ``5_2_route.log`` and the slack at each corner
from ``6_corner_slack.rpt``, and prints ``route_violations``, ``setup_slack_ps`` and
``hold_slack_ps`` (the worse of the two corners) and ``cpu_s``. A failed flow step, a missing report or
corner, a report in another time unit or a line it cannot read stops it with a non-zero exit. The flow's
``make lvs`` is not run, because it fails as installed.

The planted fault ``tests/faults/flow_hold_repair_off.patch`` switches off timing repair after clock
tree synthesis and global routing. We ran the bench once on a patched copy of 498088f. Routing stayed
clean and setup slack stayed at 1530.83 ps, but the worst hold slack fell to -21.75 ps (``reg_wdata[6]``
into ``registers.trim_code[6]`` at the slow corner, fast corner 16.11 ps), so the row ``flow_hold`` fails.
Its flow took 639 s of wall time and 972 s of CPU.
