Cost of the line transients
===========================

The first cut's pedestal bench took about 512 CPU seconds a run at tt, and its 32
runs took 279 of the 322 CPU minutes of a whole sign-off run. The ngspice log of a
pedestal run says "Reducing trtol to 1 for xspice 'A' devices": the d_source,
bridges and d_cosim of the line benches lower the truncation tolerance of the whole
circuit from 7 to 1, so the step control takes many more points. With it back at
7, about half of the remaining points sat at the 1 ns step limit between edges.

The line-level decks now set `xtrtol=7` and a 4 ns step limit. On one pedestal
sample at tt (hand runs of the same deck), against a reference at reltol 1e-4 with
a 0.5 ns step limit and trtol 1, the mean of each range's 16 reads moved by under
10 uV and no read by more than 65 uV where the codes were the same. The last bit of
one fast-range search went the other way in some settings, which moves that range's
pedestal by one code step; the zero of that sample lies within about 20 uV of a
decision threshold. The run took 170 s in place of 512 s.

A step limit can hide a slow bias transient. With the first cut's range switching
and the first cut's sequence, a 4 ns limit lost the decaying error of the first
cells after a change of range (1.4 mV on cell 0 at 15 ns in the reference run, 0.3
mV with 4 ns). The sequence now samples no cell within 35 ns of a change of range,
and range_settle, which has its own 0.5 ns step, holds that settling.

With the core drawn and extracted, the same comparison was run again on
pedestal tt sample 1, against a reference at reltol 1e-4, a 0.5 ns step limit
and a truncation tolerance of 1 (hand runs of the sign-off deck, not kept).
Every setting below gave the reference's six codes.

.. list-table::
   :header-rows: 1

   * - Setting
     - Transient iterations
     - Mean of 16 reads, fast and slow, against the reference
     - Largest read difference
     - Largest decision difference
   * - truncation tolerance 7, 4 ns
     - 32046
     - -31 and -26 uV
     - 88 uV
     - 73 uV
   * - truncation tolerance 10, 4 ns
     - 27994
     - -3 and -11 uV
     - 62 uV
     - 51 uV
   * - truncation tolerance 12, 4 ns
     - 27240
     - -19 and -26 uV
     - 69 uV
     - 72 uV
   * - truncation tolerance 7, 8 ns
     - 29190
     - -21 and -7 uV
     - 67 uV
     - 78 uV

The line-level decks now run with a truncation tolerance of 10. A tolerance
of 12 with an 8 ns step limit went wrong in the fast range (a decision 31 mV
off), and reltol 2e-3 moved a decision by 123 uV, so neither is used.

The line bench at tt, with the trim clock 14 ns after the comparator clock,
was compared in the same way (hand runs of the sign-off deck, not kept). The
codes were the same in all three runs.

.. list-table::
   :header-rows: 1

   * - Setting
     - Error after the gain fit, fast and slow
     - Gain, fast and slow
     - Largest read difference from the reference
   * - reference (reltol 1e-4, 0.5 ns, tolerance 1)
     - 0.183 and 0.477 mV
     - 0.95415 and 0.92272
     -
   * - truncation tolerance 10, 4 ns
     - 0.163 and 0.538 mV
     - 0.95354 and 0.92216
     - 0.66 mV
   * - truncation tolerance 7, 4 ns
     - 0.164 and 0.860 mV
     - 0.95364 and 0.92238
     - 0.68 mV

Reads of about 0.47 V move by up to 0.7 mV with either setting, because
reltol 1e-3 holds each node only to about 1 mV. The error rows of the line
bench, at most 5 mV, keep their margin, and the pedestal reads, which sit
near zero, are not affected in this way.
