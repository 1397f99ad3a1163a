CPU time of the testbenches
===========================

Every ngspice run uses one thread. The figures below are from the CI run of
commit 9ef7e6a: `.ci/run` on a clean clone with an empty HOME, on eight
cores, with sign-off on four of them, timed with /usr/bin/time. It took
60.6 minutes of wall time and 216.9 CPU minutes (215.1 user and 1.7
system). This is 16.9 minutes over the 200 CPU minutes that a two-core CI
machine allows in 120 minutes, and stands in signoff/pending. The CI run of
commit cee661f, before the model, the logic bench, the flow and their faults
were added, took 187.8 CPU minutes.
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
     - 174
     - 339 (ff_cold)
     - 108.5
   * - trim_dac
     - 0.94 us transient
     - 28
     - 65
     - 85
     - 31.3
   * - line
     - 5.6 us transient
     - 4
     - 182
     - 241
     - 12.9
   * - comparator
     - 4.2 us and 80 ns transients
     - 12
     - 42
     - 46
     - 7.9
   * - range_settle
     - 0.28 us transients
     - 8
     - not run at tt
     - 62
     - 7.5
   * - readback
     - 3.8 us transient
     - 4
     - 84
     - 136
     - 6.3
   * - flow
     - OpenROAD flow, one thread
     - 1
     - 369
     - 369
     - 6.2
   * - model
     - block runs and 1.6 us pulse transient
     - 4
     - 84
     - 93
     - 5.9
   * - startup
     - 3 us transient
     - 4
     - 62
     - 72
     - 4.5
   * - write_ac
     - AC and 0.6 us transient
     - 4
     - 28
     - 31
     - 1.9
   * - noise
     - two .noise runs
     - 4
     - 16
     - 19
     - 1.2
   * - read_stb
     - AC
     - 4
     - 10
     - 15
     - 0.9
   * - write_stb
     - AC
     - 4
     - 14
     - 15
     - 0.9
   * - power
     - 0.87 us transient
     - 1
     - 43
     - 43
     - 0.7
   * - logic
     - Icarus
     - 1
     - 8
     - 8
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
fall either way from one run to the next, so the pedestal of a sample can move
by about one code step between runs of the same design. The CI run of commit
cee661f gave 0.530 mV at worst (ff_cold sample 7), a sign-off run of the same
circuits at commit ebcb824 gave 0.547 mV (ss_cold sample 6), and the CI run of
commit 9ef7e6a gave 0.523 mV (ff_cold sample 3).
