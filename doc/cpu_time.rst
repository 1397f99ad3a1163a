CPU time of the testbenches
===========================

Every ngspice run uses one thread. The figures below are from the CI run of
commit 12210e5: `.ci/run` on a clean clone with an empty HOME, on eight
cores, with sign-off on four of them, timed with /usr/bin/time. It took
52.6 minutes of wall time and 189.8 CPU minutes (188.1 user and 1.7
system), within the 200 CPU minutes that a two-core CI machine allows in
120 minutes. The CI run of commit caa5261, the same circuits without the
read_feedback bench, took 193.8 CPU minutes, and the run of commit 9ef7e6a,
before the comparator ramps were halved and before KLU was used in the block
transients, took 216.9. The CI run of commit 583e458, with the same benches,
took 198.4 CPU minutes (55.1 minutes of wall time) and ended OPEN. The margin
is small against the spread of CPU time between runs on this machine
(section Cost of a line transient).
The whole run holds the build (xschem netlists, the co-simulated logic, the
drawn and extracted core), pytest, `signoff run` of signoff/bonsam.toml and
of signoff/core.toml, and the planted faults.

The table gives, for each bench of signoff/bonsam.toml, the time from the start
of each run to its last file, summed over its runs. With one ngspice run on
each busy processor this is close to CPU time and somewhat above it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs
     - Seconds at tt
     - Longest run, s
     - Minutes in all
   * - pedestal
     - 5.65 us transient
     - 32
     - 168
     - 303 (ff_cold)
     - 102.3
   * - trim_dac
     - 0.94 us transient
     - 28
     - 47
     - 60
     - 21.1
   * - line
     - 5.6 us transient
     - 4
     - 190
     - 261
     - 13.9
   * - flow
     - OpenROAD flow, one thread
     - 1
     - 405
     - 405
     - 6.7
   * - model
     - block runs, three noise runs and a 1.6 us pulse transient
     - 4
     - 95
     - 104
     - 6.5
   * - readback
     - 3.8 us transient
     - 4
     - 79
     - 127
     - 5.8
   * - range_settle
     - 0.28 us transients
     - 8
     - not run at tt
     - 48
     - 5.1
   * - comparator
     - 2.2 us and 80 ns transients
     - 12
     - 15
     - 28
     - 4.9
   * - startup
     - 3 us transient
     - 4
     - 43
     - 45
     - 2.8
   * - write_stb
     - AC
     - 4
     - 22
     - 27
     - 1.6
   * - write_ac
     - AC and 0.6 us transient
     - 4
     - 18
     - 21
     - 1.2
   * - noise
     - two .noise runs
     - 4
     - not run at tt
     - 20
     - 1.2
   * - read_stb
     - AC
     - 4
     - 17
     - 19
     - 1.1
   * - power
     - 0.87 us transient
     - 1
     - 60
     - 60
     - 1.0
   * - read_feedback
     - two AC runs
     - 4
     - 7
     - 10
     - 0.5
   * - logic
     - Icarus
     - 1
     - 9
     - 9
     - 0.1
   * - write_dc
     - DC sweeps
     - 4
     - 2
     - 2
     - 0.1

The planted faults rerun their rows: readamp_cmfb_swapped reruns startup at
the four corners, wbuf_slow_sources_short rebuilds the core and reruns the
model bench at the four corners, and trim_rounding_dropped the logic bench;
the three took 316 s of wall time side by side. signoff/core.toml took 29 s
for extraction, 31 s for LVS and 51 s for DRC, 64 s for write_ac and
bus_balance, and 43 s for its layout fault.

Cost of a line transient).
The whole run holds the build (xschem netlists, the co-simulated logic, the
drawn and extracted core), pytest, `signoff run` of signoff/bonsam.toml and
of signoff/core.toml, and the planted faults.

The table gives, for each bench of signoff/bonsam.toml, the time from the start
of each run to its last file, summed over its runs. With one ngspice run on
each busy processor this is close to CPU time and somewhat above it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs
     - Seconds at tt
     - Longest run, s
     - Minutes in all
   * - pedestal
     - 5.65 us transient
     - 32
     - 168
     - 303 (ff_cold)
     - 102.3
   * - trim_dac
     - 0.94 us transient
     - 28
     - 47
     - 60
     - 21.1
   * - line
     - 5.6 us transient
     - 4
     - 190
     - 261
     - 13.9
   * - flow
     - OpenROAD flow, one thread
     - 1
     - 405
     - 405
     - 6.7
   * - model
     - block runs, three noise runs and a 1.6 us pulse transient
     - 4
     - 95
     - 104
     - 6.5
   * - readback
     - 3.8 us transient
     - 4
     - 79
     - 127
     - 5.8
   * - range_settle
     - 0.28 us transients
     - 8
     - not run at tt
     - 48
     - 5.1
   * - comparator
     - 2.2 us and 80 ns transients
     - 12
     - 15
     - 28
     - 4.9
   * - startup
     - 3 us transient
     - 4
     - 43
     - 45
     - 2.8
   * - write_stb
     - AC
     - 4
     - 22
     - 27
     - 1.6
   * - write_ac
     - AC and 0.6 us transient
     - 4
     - 18
     - 21
     - 1.2
   * - noise
     - two .noise runs
     - 4
     - not run at tt
     - 20
     - 1.2
   * - read_stb
     - AC
     - 4
     - 17
     - 19
     - 1.1
   * - power
     - 0.87 us transient
     - 1
     - 60
     - 60
     - 1.0
   * - read_feedback
     - two AC runs
     - 4
     - 7
     - 10
     - 0.5
   * - logic
     - Icarus
     - 1
     - 9
     - 9
     - 0.1
   * - write_dc
     - DC sweeps
     - 4
     - 2
     - 2
     - 0.1

The planted faults rerun their rows: readamp_cmfb_swapped reruns startup at
the four corners (10.5 minutes of spans), wbuf_slow_sources_short reruns the
model bench at the four corners (11.2 minutes), and trim_rounding_dropped the
logic bench (seconds). signoff/core.toml took 34 s for extraction, 36 s for
LVS and 57 s for DRC, and its spans for write_ac, bus_balance and its layout
fault sum to 2.8 minutes.

Cost of a line transient
------------------------

A pedestal run is bound by its switching edges. Rerun by hand from the decks
of the CI run of commit 9ef7e6a with `rusage all`, tt sample 1 took 176 s of
analysis out of 179 s, with 6218 accepted time points, 973 rejected and 4.1
Newton iterations a point, and 130 s of it in device evaluation. Netlist
loading and subcircuit expansion took under 4 s. A calibration decision slot
costs about 117 time points (the cell write, the comparator clock and the
code change), a plain read about 61 and a cell write about 36. Between edges
the 4 ns step limit sets one point every 4 ns.

The ff_cold runs take about 1.7 times as long as tt, with 9 % more time points
and 6.4 Newton iterations a point against 4.1. The extra iterations come in
every switching event, not in one block. The same deck of commit cee661f took
343 and 349 s at ff_cold on this machine beside the runs of the present deck
(298 to 313 s), so the slower ff_cold runs of the last CI runs came from the
machine, not from the truncation tolerance or the trim clock. The CPU time of
one deck differs by up to 40 % between runs on this machine, with its load
(246 s on average for that deck at ff_cold in the CI run of commit cee661f).

These were tried on single runs and not taken, because each saved under 7 %:
a truncation tolerance of 7 against 10 (the same time), the trim clock 3 ns
after the comparator (4 %), no analog bridges for the watched logic outputs
(1 %), a 4 ns step limit in trim_dac (3 %), a 1 ns step limit in range_settle
(6 %), and method gear, `rshunt` or a larger `itl4` on the ff_cold start of the
pedestal run (none more than 3 % faster). KLU in place of the default sparse solver gave the
same figures at 22 % less CPU time in trim_dac, 14 % in range_settle and 38 %
in startup, and is now used by every transient deck but the comparator's,
where it saved nothing.

Settings of the line transients
-------------------------------

The line, pedestal, readback and power decks run at reltol 1e-3 with KLU, a
4 ns step limit and a truncation tolerance of 10 (`xtrtol`), which the
d_source, bridges and d_cosim of these benches would otherwise lower to 1.
Against a reference at reltol 1e-4, a 0.5 ns step limit and a truncation
tolerance of 1, on pedestal tt sample 1, the mean of each range's 16 reads
moved by at most 11 uV and no read by more than 62 uV, with the same codes
(doc/failures/line_transient_cost.rst).

Other settings were tried on the same run and not taken. At reltol 2e-3 a
calibration decision moved by 123 uV, a quarter of an LSB, and the last
decision of a search went the other way. A truncation tolerance of 12 with an
8 ns step limit put a decision 31 mV off. Gear integration took 20 % more
time. Device bypass was rejected before, because single reads moved by up to
0.3 mV.

The trim logic is built with one search pair (TRIM_REPEATS = 1) for the line
benches, because their transients carry no device noise and every extra pair
adds 1.12 us to each range's calibration. The product default is four pairs.

A decision whose input lies within a few uV of the comparator threshold can
fall either way from one run to the next, because Magic writes the extracted
capacitors of the core in a different order in each clean clone. The pedestal
of a sample can then move by one or two code steps between runs of the same
design. The CI run of commit caa5261 gave 0.572 mV at worst (ff_cold sample
2), and the CI run of commit 12210e5, with the same circuits, failed row
pedestal_after_trim with 0.647 mV at tt sample 8, where the run before gave
0.310 mV (failure note Pedestal after trim from one search pair).
