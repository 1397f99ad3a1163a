CPU time of the testbenches
===========================

Every ngspice run uses one thread. The times below are from the sign-off run
of commit 551f997 on a clean clone, with eight runs at a time on eight cores.
Each is the time from the start of a run to its last file, which for a
single-thread run under full load is close to its CPU time. The whole run took
40 minutes of wall time and 322 CPU minutes, over the 30 minutes that CI aims
at. The pedestal bench alone takes 279 CPU minutes. The whole `.ci/run` of commit
a424233, with the build and pytest, took 42 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs
     - Seconds at tt
     - Longest run, s
     - CPU minutes in all
   * - pedestal
     - 7.4 us transient
     - 32
     - 512
     - 587
     - 279.0
   * - line
     - 3.0 us transient
     - 4
     - 212
     - 220
     - 13.8
   * - readback
     - 3.8 us transient
     - 4
     - 164
     - 177
     - 11.2
   * - comparator
     - transients
     - 12
     - 38
     - 43
     - 7.6
   * - startup
     - 3 us transient
     - 4
     - 50
     - 52
     - 3.4
   * - trim_dac
     - 0.54 us transient
     - 4
     - 26
     - 33
     - 1.8
   * - power
     - 0.87 us transient
     - 1
     - 103
     - 103
     - 1.7
   * - write_stb
     - AC
     - 4
     - 19
     - 19
     - 1.2
   * - write_ac
     - AC and 0.6 us transient
     - 4
     - 16
     - 16
     - 1.0
   * - noise
     - two .noise runs
     - 4
     - 10
     - 11
     - 0.7
   * - read_stb
     - AC
     - 4
     - 9
     - 12
     - 0.7

The whole line holds about 700 MOSFETs, 448 of them in the 16 cells, and a
transient of it costs about 70 CPU seconds a simulated microsecond. Three
settings were compared on the line bench at tt before they were adopted:

.. list-table::
   :header-rows: 1

   * - Tolerance, output step
     - CPU seconds
     - Largest change of a read-back
   * - 1e-4, 0.1 ns
     - 675
     - reference
   * - 1e-4, 1 ns
     - 386
     - 6 uV
   * - 3e-4, 2 ns
     - 241
     - 17 uV
   * - 1e-3, 2 ns
     - 170
     - 52 uV

The line-level transients (line, pedestal, readback, power) run at 1e-3 with
a 1 ns output step, and the pedestal at tt moved by under 0.1 uV between 1e-3
and 3e-4. The other benches run at 3e-4. The trim logic is built with one
search pair (TRIM_REPEATS = 1) for these benches, because their transients
carry no device noise and four pairs would add 3.5 us to every calibration.
