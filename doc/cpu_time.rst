CPU time of the testbenches
===========================

Every ngspice run uses one thread. The figures below are from the CI run of
commit cee661f: `.ci/run` on a clean clone with an empty HOME, on eight
cores, timed with /usr/bin/time. It took 27.3 minutes of wall time and 187.8
CPU minutes (186.3 user and 1.5 system), within the 200 CPU minutes that a
two-core CI machine allows in 120 minutes. The whole run holds the build
(xschem netlists, the co-simulated logic, the drawn and extracted core),
pytest, `signoff run` of signoff/bonsam.toml and of signoff/core.toml, and the
planted faults.

The table gives, for each bench of signoff/bonsam.toml, the time from the start
of each run to its last file, summed over its runs. With eight runs on eight
cores this is close to CPU time and somewhat above it: the spans sum to 179
minutes, against 187.8 CPU minutes for the whole `.ci/run` with everything
else in it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs
     - Seconds at tt
     - Longest run, s
     - Minutes in all
   * - pedestal
     - 5.63 us transient
     - 32
     - 181
     - 263
     - 102.8
   * - trim_dac
     - 0.94 us transient
     - 28
     - 65
     - 72
     - 29.4
   * - line
     - 5.6 us transient
     - 4
     - 204
     - 262
     - 14.1
   * - comparator
     - 4.2 us and 80 ns transients
     - 12
     - 42
     - 42
     - 7.8
   * - range_settle
     - 0.28 us transients
     - 8
     - not run at tt
     - 55
     - 6.5
   * - readback
     - 3.8 us transient
     - 4
     - 89
     - 134
     - 6.5
   * - startup
     - 3 us transient
     - 4
     - 79
     - 86
     - 5.2
   * - write_ac
     - AC and 0.6 us transient
     - 4
     - 26
     - 33
     - 1.9
   * - write_stb
     - AC
     - 4
     - 17
     - 25
     - 1.4
   * - power
     - 0.87 us transient
     - 1
     - 63
     - 63
     - 1.1
   * - read_stb
     - AC
     - 4
     - 15
     - 20
     - 1.1
   * - noise
     - two .noise runs
     - 4
     - 12
     - 19
     - 1.0
   * - write_dc
     - DC sweeps
     - 4
     - 2
     - 2
     - 0.1

The planted circuit fault reruns startup at the four corners (3.9 minutes of
spans). signoff/core.toml took 39 s for extraction, 40 s for LVS and 53 s
for DRC, and its spans for write_ac, bus_balance and its layout fault sum to
1.4 minutes.

About 18 s of every run go into reading and expanding the kit's models for the
line's 750 devices, before the analysis starts (a pedestal run at tt, by the
log of `rusage all`). In the pedestal run the rest is mostly device evaluation:
6711 accepted time points with four Newton iterations each.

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
cee661f gave 0.530 mV at worst (ff_cold sample 7), and a sign-off run of the
same circuits at commit ebcb824 gave 0.547 mV (ss_cold sample 6).
