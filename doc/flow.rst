Calibration logic through the OpenROAD flow
============================================

The calibration sequencer cal_ctrl goes through the kit's stock OpenROAD flow (ORFS under
``$FLOW_HOME``, platform sky130hd, library sky130_fd_sc_hd) with its default parameters. Three
small files drive it. ``flow/config.mk`` sets the design and the flow's variables,
``flow/cal_ctrl.sdc`` holds the clock, the port budgets and the derate, and ``flow/run.py`` runs
the flow in a run folder and prints the three figures that the rows flow_setup, flow_hold and
flow_route judge. The flow never runs in the repository. signoff gives the bench its own
folder, and ``make flow`` uses build/flow.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - RTL reader
     - yosys's own ``read_verilog -sv``, the flow's default, reads the file unchanged
   * - corners
     - CORNERS = slow fast, with ss_100C_1v60 and ff_n40C_1v95 from the kit's Liberty
       folder. Synthesis maps on the platform's tt_025C_1v80 view.
   * - clock
     - clk at 20 us (50 kHz), 0.1 ns of uncertainty
   * - derate
     - ``set_timing_derate -early 0.95`` and ``-late 1.05`` on cells and nets
   * - ports
     - inputs driven by buf_2, outputs loaded with 20 fF
   * - input budgets
     - cmp arrives between 50% and 60% of the period, rst_n between 0 and 20%
   * - output budgets
     - every output between 0 and 20% of the period
   * - floorplan
     - die 100 um by 100 um, core from 10 um to 90 um, PLACE_DENSITY 0.5
   * - repair
     - HOLD_SLACK_MARGIN 0.1 ns
   * - run
     - NUM_CORES 2, OR_SEED 7, TMPDIR /tmp

The comparator's result changes only after a strobe, and the strobe rises on the falling
clock edge, so cmp cannot arrive before half a period. We gave the comparator and its
down-shifter 2 us beyond that, which is far more than they take. The outputs drive the level
shifters and the trim DAC, which settle for several cycles before a strobe.

Yosys also reads the file through read_slang. An equivalence check in yosys between the two
readers' elaborated designs (equiv_make, equiv_simple and equiv_induct, run once outside the
repository) proved all 60 compared cells equal, so the flow keeps its default reader.

How the figures are read
------------------------

The script reads only the flow's own outputs. setup_slack_ns and hold_slack_ns are the flow's
final worst slacks (``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` in the
final metrics), which OpenSTA takes over both corners. The script then looks up the path that
sets each one in the final timing report and requires that path to be timed at the slow
corner for setup and at the fast corner for hold. The worst slack over both corners is then
exactly the worst slack at that corner. route_violations is the detailed router's final
violation count (``detailedroute__route__drc_errors``). A missing file, a missing key, a
number that is not finite or a worst path at the other corner stops the script with a
non-zero exit and no figure. tests/test_flow.py covers these cases, both orders of the
corners and a known set of figures.

Results
-------

All figures come from ``signoff sim signoff/smidgenull.toml flow``. The bench has no corners
of its own, so signoff lists it under tt. Timing is on the routed layout with the flow's own
RC extraction (OpenRCX).

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - figure
     - value
     - row
   * - worst setup slack, slow corner
     - 5997.87 ns
     - flow_setup, at least 0, met
   * - worst hold slack, fast corner
     - 0.178 ns
     - flow_hold, at least 0, met
   * - violations after detailed routing
     - 0
     - flow_route, at most 0, met
   * - cells after synthesis
     - 172, 1856 um2
     -
   * - cells after the flow
     - 200 (36 flip-flops), 2200 um2
     -
   * - tap cells
     - 77, 96 um2
     -
   * - core utilisation
     - 36.6% of 6277 um2
     -
   * - clock skew
     - 0.14 ns setup, 0.23 ns hold
     -
   * - wall time
     - 81 s on 2 cores
     -

The worst setup path is cmp_clk, launched on the falling edge into its output budget. It
has half a period less the 4 us budget, so the setup figure says only that the logic is far
from its period. Hold is the figure that matters at 50 kHz. Timing repair after the clock
tree found 32 endpoints inside the 0.1 ns hold margin and inserted 3 hold buffers. The
detailed router went from 98 violations in its first iteration to none in its fourth, and
the antenna check found no violation. The final report has no slew, capacitance or fanout
violation. The three figures and the flow's database were the
same in two runs with the same seed (the signoff run above and ``make flow``).

A separate OpenSTA session on the final database and SPEF, with one corner at a time and run
once outside the repository, gave the same 5997.87 ns setup slack at slow and 0.178 ns hold
slack at fast, and 0.787 ns hold slack at slow. Without the derate the fast hold slack would
be 0.192 ns. The same session showed that the SDC's plain ``set_timing_derate`` scales net
delays as well as cell delays.

What was not run
----------------

- signoff does not time the routed layout itself, since the logic has no configuration of
  kind block. Its figures are the flow's.
- No DRC or LVS ran on the flow's GDS. The flow's ``make lvs`` fails as installed, and
  KLayout DRC was not started.
- No typical corner was timed after synthesis, and no gate-level simulation of the routed
  netlist was run.
- The flow's equivalence check between RTL and netlist is off, as in the platform's default.
