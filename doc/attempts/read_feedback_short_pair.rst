Read feedback factor, attempt 2: a narrower and shorter readout pair
====================================================================

The readout input pair is 4 um by 0.15 um in place of 8 um by 0.3 um, with
157 DAC reference units (commit 7917a96), so the pair keeps its gm with a
quarter of the gate area.

read_feedback, read_stb, readback and trim_dac at the four corners, without
mismatch, and trim_dac with its mismatch samples (signoff sim, extracted core with the amplifier and DAC schematics): the factor is
0.730 to 0.766 (0.748 at tt), every read row holds, the least range is
60.49 mV (tt sample 6) and the largest carry DNL 0.098 LSB. The trim range at
the crossed corners moves out to 58.23 and 65.90 mV. It is not in the product
(Read feedback factor, section Result).
