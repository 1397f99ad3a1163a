Rounding bias of four search pairs
==================================

The trim logic adds REPEATS to the sum of its 2 REPEATS search results before
it divides, which rounds one pair exactly. Each pair's sum sits half an LSB
low, because the first search carries the half step, so with four pairs the
constant is 1.5 LSB short of the value that centres the rounding. Without
noise every pair gives the same sum and the code is the same as that of one
pair, so neither the logic testbench nor the transistor benches (one pair)
show it. With noise that differs from decision to decision the residual of
four pairs has a mean of -0.17 LSB (about -0.08 mV) and an rms of 0.44 LSB,
against 0.06 LSB and 0.40 LSB with a constant of 5 or 6 (model/trim.py, 20
zeros over one code step, 200 calibrations each, 0.83 LSB rms of noise a
decision, a hand run not kept). Model records made with the old constant,
from the parameters of the CI run of commit b6901d0, showed the same bias at
every corner, a mean of -0.08 to -0.10 mV with four pairs.

The constant is now REPEATS + REPEATS / 2 (1 for one pair, 6 for four),
which leaves every noiseless code as it is (largest residual 0.70 LSB over
zeros from 20 to 100 and offsets of -5 to 5 LSB in the same hand run), and
model/trim.py and the arithmetic testbench follow it. The transistor benches
use one pair and are not changed by it.
