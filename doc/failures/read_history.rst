A read depends on what the other cells last held
================================================

With the dummy of S taken out (commit 4dcd3fb, a trial since undone, Storage
cell switches, section Attempt 4), the trim decisions of the pedestal bench
read higher than the reads after the trim at the same code.
Over the 32 pedestal runs (signoff sim at each corner, extracted core, before
the wiring capacitors were written in a fixed order), the decisions of the
fast calibration without the half step, within three codes of the final code,
read 0.087 mV above the 16 reads after the trim taken back to the same code
(sigma 0.055 mV, 79 decisions). The same comparison gave 0.040 mV (sigma
0.097 mV) in the CI run of commit 583e458, with the dummy. The search centres
the decision reads, so the reads after the trim sit lower by this amount, and
it adds to the rounding of the two searches.

Runs by hand on tt sample 1 of the pedestal bench, each a copy of the run
folder of that signoff sim (extracted core) with a changed strobe schedule (sequencer variants
and decks outside the project, not kept), looked for the cause:

- The sampling instant of each decision's write 3 ns before the reset of the
  read ends, where it was at the same instant: the difference went from
  +0.081 to +0.113 mV.
- The trim clock 1 ns into the reset of the next read, so that the trim DAC
  has 14 ns to settle where it had 5 ns: +0.105 mV.
- The 16 reads after the trim taken as the decisions take them, each on a cell
  written in the reset of the read before: +0.093 mV.
- A third calibration of the fast range after the calibration of the slow
  range: each of its 14 decisions, on the same cell at the same code and half
  step as in the first calibration, read 0.035 to 0.198 mV lower than in the
  first (0.114 mV on average).
- 2 us of idle time before the first calibration: the first calibration read
  as before, 0.085 to 0.189 mV above the third calibration of the run above.
  The change is not a drift in time.
- All 16 cells written with the zero input just before the first calibration:
  its decisions read from 0.148 mV below to 0.018 mV above that third
  calibration (0.089 mV below on average), the other way round, and 0.10 mV
  below the reads after the trim.

So a read depends on what the other cells last held by up to 0.2 mV: never
written (the state of the operating point at time zero), written in the fast
range, written in the slow range, or read during a search, where a cell's
bottom plate A is left at the read value of its trial code, up to 15 mV. At
each decision of the first and the third calibration, the bias nodes of the
trim DAC (vref, vtap) and of the readout amplifier (vcmfb, vbp, vbpc, vbnc)
differed by less than 0.03 mV between the two, and the differential output of
the idle write buffer by less than 1 uV; the bias nodes of the drawn write
buffer were not probed. The path from the idle cells into a read was not
found, and not fixed.

The pedestal budget has no term for it. With the dummy the same comparison
gives 0.040 mV (sigma 0.097 mV, CI run of commit 583e458). A
write of the zero input into every cell at the start of the trim, which the
line architecture's trim sequence names, turns its sign in the trial and does
not remove it, so the sequence is unchanged. The runs above were made on the
trial without the dummy and were not repeated on the product.
