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

The order is now fixed: the layout script writes the wiring capacitors sorted,
each with its two nets in order, so two builds give the same netlist and the
same figures (two builds compared byte for byte). That makes every run of a
commit repeatable and does not fix the margin. With the order that the script
now writes, tt sample 8 gives 0.670 mV (slow range, c0 26, c1 32, code 29;
pedestal, signoff sim on commit 615237e and the CI run of commit cb931b9,
extracted core), so row pedestal_after_trim is
unmet and listed in signoff/pending.

Attempts at the margin, none of them in the product:

- The storage cell without the dummy of S (commit 4dcd3fb, Storage cell
  switches, section Attempt 4) lowered the line spread after the trim to
  0.055 to 0.112 mV rms and gave at most 0.474 mV over its 32 samples (0.445
  mV at tt and 0.473 mV at ff_cold once the capacitor order was fixed;
  pedestal, signoff sim on that commit, extracted core), but it
  lowered the trim range by 3 % and its new mismatch draws gave a carry DNL of
  0.106 LSB, and its trim decisions read 0.087 mV above the reads after the
  trim (failure note A read depends on what the other cells last held).
- Three changes of the trim sequence, each on tt sample 1 of that trial by
  hand: the write of each decision's cell sampled 3 ns before the reset of the
  read ends, the trim clock 1 ns into the reset, and a write of the zero input
  into all 16 cells before the trim. The first two left the bias of the
  decisions at 0.10 to 0.11 mV, and the third turned it to -0.10 mV.
- More search pairs in the benches: the failing sample gave 0.306 mV with two
  pairs and 0.193 mV with four (above). Two pairs in the pedestal, line and
  readback benches would add about 48 CPU minutes to CI runs that took 198.4
  and 226.1 CPU minutes (commits 583e458 and cb931b9), against the 200 that
  CI allows.

One pair cannot hold the row with margin: the two swapped searches alone
leave up to 0.75 LSB (0.36 mV), each decision reads another cell, and a
decision that a few microvolts can turn moves the code by a whole step (0.47
to 0.50 mV). The product's four pairs average 56 decisions over the 16 cells.
