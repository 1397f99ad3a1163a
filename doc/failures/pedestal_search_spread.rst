Pedestal after trim from one search pair
========================================

The CI run of commit 12210e5 failed row pedestal_after_trim with 0.647 mV at
tt sample 8 (slow range, code 29, extracted core). The CI run of commit
caa5261, with the same circuits and benches, gave 0.310 mV for that sample (code 31), and its worst
was 0.572 mV (ff_cold sample 2). The second search of the slow range ended two
codes apart in the two runs (c1 of 32 against 34).

The two runs simulated the same circuit. Magic wrote the 2662 extracted
capacitors of the core in a different order in each clean clone, with the
same devices and the same values, so the matrix of each run was ordered
differently and the numerics moved by a few microvolts. That is enough to turn
a decision whose input lies near the comparator threshold.

The search is that sensitive because each of its decisions reads another cell
(the reads rotate through the 16 cells, so that no decision reads a cell
written right before it), and the cells differ by 0.05 to 0.15 mV rms, a
fifth to a third of a code step. A search of seven decisions on inputs that
carry a different offset at each step can end one or two codes away from the
code that its threshold gives, and the one search pair of the transistor
benches leaves that error in the code. The model records show the same
margin with noise: with the comparator's noise estimate, 8.9 to 13.7 % of
one-pair calibrations and 0.44 to 1.04 % of four-pair calibrations leave more
than 0.6 mV (doc/model_records.rst).

The failing sample was run again by hand from the deck and the extracted netlist
of that CI run, with the trim logic built for one, two and four search pairs
(runs outside the project, not kept). One pair gave 0.647 mV again (code 29 in
the slow range), so a run is repeatable for a given netlist. Two pairs gave
0.306 mV (code 31) and four pairs 0.193 mV (code 30).

Not fixed. Making the extraction write its capacitors in a fixed order would
make the CI figure repeatable, but it would only choose one of these equally
valid results, so it is not a fix of the margin. Fixes that need a design
change and a CI run each: decisions of one search that read the same
freshly written cell, a lower cell spread (Storage cell switches), or the
product's four search pairs in the pedestal bench. Two pairs would add about
45 minutes of CPU time to CI, with the line and readback benches, which puts
it over the 200 minutes that CI allows.
