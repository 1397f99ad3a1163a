Comparator offset from the swap gates
=====================================

The first cut placed small transmission gates (1 um nfet, 2 um pfet) between the
inputs and the StrongARM input pair, with nothing else on the gates. The
comparator bench with eight mismatch samples at tt (schematic) gave trip points of 1.7 to
17.7 mV, and four samples had no trip point inside the 25 mV ramp. The two swap
states did not cancel: sample 3 tripped at 1.67 mV with swap low and at
-13.08 mV with swap high, a residual of 5.7 mV that the trim search would have
kept as pedestal.

The input pair draws a large gate charge when the tail turns on, and that
current flows through the swap gates while the latch integrates. Mismatch of the
gates turns it into a differential error that belongs to the path in use, so the
swap cannot remove it. The nfet of each gate sits near threshold at 0.9 V and
makes it worse.

Hold switches now follow the swap gates and open two gate delays before the tail
turns on, with a MIM capacitor of 7 um by 7 um (about 100 fF) on each input-pair gate. The kick stays on
the held nodes, where its mismatch is an offset that the swap removes. The swap
gates are wide lvt devices.
