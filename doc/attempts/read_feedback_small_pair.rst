Read feedback factor, attempt 3: a small pair and narrow reset switches
=======================================================================

The readout input pair is 2 um by 0.15 um, the input reset switches 0.42 um
wide, with 214 DAC reference units (commit 534ddb9).

read_feedback, read_stb, readback and trim_dac at the four corners, without
mismatch (signoff sim, extracted core with the amplifier and DAC schematics): the factor is 0.734 to 0.770 (0.751 at tt), but the
code step on a held read differs from that on a fresh read by 2.94 % at
ss_cold, against the 2 % of row trim_held_fresh.

With no input capacitance at all the amplifier would give 0.737 to 0.772,
because the drawn core alone puts 164 to 176 fF a side on the read input node
(bus 76 fF, the plates B of the cell read 66 to 72 fF, the 15 idle read
switches 21 to 27 fF), where 0.85 allows 81 to 104 fF. The budget is out of
reach without a change to the drawn core or larger cells.
