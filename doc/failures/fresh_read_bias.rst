Trim decisions read low on a freshly written cell
=================================================

On the 32 pedestal runs with the drawn core (signoff sim of commit a20db62, every
corner, 8 mismatch samples), the pedestal after the trim lay between -0.55 and
+1.09 LSB of the code step, with a mean of +0.4 LSB in both ranges, where the two
swapped searches with the half step should leave -0.5 to +0.5 LSB about zero. The
worst sample reached 0.545 mV. Fitting the decision reads of the fast
calibration against their trial codes and comparing the fit at the final code
with the 16 reads after the trim gave a difference of 0.191 mV with a sigma of
0.030 mV over the 32 runs: each decision read a cell 0.19 mV lower than a read
of a cell written in a block and held for 0.3 to 1.5 us.

Each decision wrote its own cell while the readout was in reset, so the cell was
sampled 1 ns before it was read. Moving the reset release 3 ns after the
sampling instant cut the difference only to 0.11 to 0.16 mV (tt, 2 samples).
Reading the 16 cells after the trim in the same way, each written in its own
read's reset, brought the difference to -0.02 mV, so the cause is the read of a
cell right after its write, not the write during the reset. A decision now reads
the cell written during the previous decision's reset, 80 ns earlier, and a
lead-in write fills cell 0; the difference was then -0.03 and -0.06 mV (tt, 2
samples, hand-built variants of the sequencer that were not kept).
