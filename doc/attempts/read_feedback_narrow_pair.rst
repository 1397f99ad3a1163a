Read feedback factor, attempt 1: a narrower readout pair
========================================================

The readout input pair is 4 um wide in place of 8 um at L 0.3 um, and the trim
DAC takes 211 reference units in place of 159 to keep the range in its window
(commit da3b479).

read_feedback, read_stb, readback and trim_dac at the four corners, without
mismatch (signoff sim, extracted core with the amplifier and DAC schematics): the factor rises from 0.716 to 0.755 to 0.727 to
0.763 (0.745 at tt), and every read row holds. The pair's gm falls by about a
quarter, and the DM crossover at tt moves from 57.8 MHz to 43.6 MHz.
