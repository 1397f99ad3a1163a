Write gain error twice that of the loop gain
============================================

The first cut wrote with a gain of -0.937 in the fast range and -0.875 in the slow
range at tt, from the buffer input pins to the cell 0 capacitors, while write_stb
printed return ratios of 28.2 and 14.2. With the pair off, the input still reaches
the high-impedance output through Rin and Rf, with a gain G0 near +1. The closed-loop
gain is (G0 - T)/(1 + T), so its error is (1 + G0)/(1 + T), about twice what the
return ratio alone gives. The loop-gain budgets of 20 and 12 are therefore held on
the loop gain that the write gain implies, -g/(1 + g), which write_dc prints
(rows write_loop_gain_fast and write_loop_gain_slow). On the first cut these were
14.1 and 6.7 at ff_cold (write_dc on the schematic of commit 0c32447).

Reaching 12 in the slow range took a slow tail of 0.72 mA, a pair of 200 um at
L 0.25 um, 48 cascode units so that the pair current is not lost into the folding
node, and 210 kOhm cmfb sense resistors. The fast range follows from the 40 % current
rule. write_dc now gives at least 24.8 in the fast range and 12.7 in the slow range
(ff_cold), with return ratios of 45.6 and 25.5 in write_stb (schematic, signoff sim
of the write benches at the four corners on commit b0cce43).
