Trim logic through the OpenROAD flow
====================================

The trim logic (rtl/bonsam_trim.sv, with its default of four search pairs) is
taken from RTL to a routed sky130hd block by the stock OpenROAD flow scripts in
`$FLOW_HOME`. flow/run.py runs every step of the flow in build/flow (synthesis
with read_slang, floorplan, placement, clock tree, routing and the final
report), then times the routed block at the slow and at the fast corner and
counts its violations. flow/config.mk holds the flow settings and
flow/constraint.sdc the clocks and port budgets. The script runs as the
command bench `flow` of signoff/bonsam.toml, and `make flow` runs it alone.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - High
     - Registers
   * - clk
     - clk
     - 80 ns
     - from 0 ns
     - the search, the sum and the two stored codes
   * - write
     - write
     - 16 ns
     - 0 to 15.3 ns
     - the range register, on the falling edge

The logic takes one comparator decision per read, so its clock runs at one
cycle per read slot. The read slot of the line is 80 to 100 ns, so the
constraint uses the fastest, 80 ns. The write clock stands for the write strobe
of the line, high for 15.3 ns of every 16 ns write slot.

The two clocks share no register path. The range register feeds only the code
outputs, and fast is the only input that both sample, so the SDC declares the
clocks asynchronous and times each port against each clock on its own.

Range register
--------------

The range of the cells last written selects the stored code while they are
read. It was held in a latch open while `write` was high. It is now a register
that takes fast on the falling edge of `write`, with the same asynchronous
reset as the rest of the logic.

The latch was not kept because Yosys builds its reset into the latch enable
(the gate becomes `write | ~rst_n` and the data `fast & rst_n`), which puts
rst_n on a clock path and opens the latch whenever reset is asserted. The
register is a single sky130_fd_sc_hd__dfrtn_1 with a clean clock pin, and STA
checks it with ordinary setup, hold, recovery and removal against the strobe.
A register on clk cannot replace it, because the trim clock does not run while
cells are written. The register takes the range at the end of the strobe
rather than during it, and fast never changes within a write, so reads see the
same code as before.

Port budgets
------------

.. list-table::
   :header-rows: 1

   * - Port
     - Clock
     - Budget
   * - start, fast
     - clk
     - settle 10 ns before the next edge
   * - rst_n
     - clk
     - settles 16 ns (20 % of the period) after the edge
   * - cmp
     - clk
     - settles 10 ns before the next edge
   * - fast, rst_n
     - write
     - settle before the strobe rises and hold until the next write slot, 0.7 ns after the strobe falls
   * - code, half, swap, busy, sat
     - clk
     - 16 ns before the next edge
   * - code
     - write
     - 3.2 ns before the next falling edge of the strobe

Outputs carry 10 fF each.

Corners and timing
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

Both corners lie beyond the supply and temperature range of the specification,
the slow one lower and hotter and the fast one higher and colder. The flow
repairs at both (`CORNERS = slow fast`, hold margin 0.1 ns). After the
flow, the script loads one corner per OpenROAD session, reads the final
database, the project SDC and the flow's own OpenRCX parasitics (one nominal RC
set from the platform rules), propagates the clocks with the derate of 0.95
early and 1.05 late on cells and nets, and reports the worst setup and hold
slack. Recovery and removal count with setup and hold. A session fails if
check_setup finds an unconstrained or unclocked path.

The violation figure is the sum of the routing DRC violations left by the
detailed router (its last count, checked against its DRC report) and the nets
that check_antennas flags.

Results
-------

From one run of `signoff sim signoff/bonsam.toml flow`, which ran flow/run.py
as above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 1.347 ns (cmp to code_fast[6])
     - 7.479 ns (cmp to code_fast[6])
   * - worst hold slack
     - 0.185 ns (rst_n removal at the range register)
     - 0.300 ns (sum[1] to itself)
   * - slack figure (lower of the two)
     - 0.185 ns
     - 0.300 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routing DRC violations
     - 0
   * - antenna net violations
     - 0
   * - standard cells, with taps and buffers
     - 354
   * - cell area
     - 2844 um2 (36 % of the core)
   * - die
     - 92.4 um by 92.4 um
   * - CPU time of the whole bench
     - 267 s (254 user and 12 system), one thread

The flow runs on one thread (`NUM_CORES = 1`). With two threads the same run
took 319 CPU seconds, because the router's pin access, which is run twice and
takes most of the time, costs about 50 % more CPU time on two threads.

The CI run of commit 9ef7e6a, after the rounding constant of the averaged
code changed, gave 0 violations and a worst slack of 0.246 ns at the slow
corner and 0.279 ns at the fast corner.

Timing of the line testbenches
------------------------------

At the slow corner cmp reaches the stored code 9.0 ns after it settles, which
leaves 1.35 ns of its 10 ns budget. The line testbenches clock the comparator
14 ns before the trim clock, so a decision within 4 ns leaves cmp its 10 ns,
and they set start and fast 10 ns before the first trim clock of a
calibration (tb/bonsam_sequencer.sv).
