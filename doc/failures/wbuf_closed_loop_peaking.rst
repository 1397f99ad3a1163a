Closed-loop peaking of the write buffer on the drawn core
=========================================================

On the extracted core the write buffer met its phase margin rows (64.1 deg DM
and 62.1 deg CM at worst, ff_cold), but its closed differential loop T/(1 + T)
peaked 0.43 to 0.81 dB above its low-frequency value, where 60 deg of margin in
a two-pole loop gives 0.28 dB (write_stb at the four corners, worse range,
signoff sim on commit 27a4a89). At tt in the fast range the loop held its phase
between -103 and -105 deg from 100 MHz to its crossover near 340 MHz.

Cause
-----

The feedback factor, not the amplifier, set that phase. Taking the ratio of the
gate voltage to the output voltage with a current driven into the outputs shows
the feedback network as loaded by the pair. With Rin = Rf = R and Cin = Cf = C,
it is 0.5 (1 + sRC)/(1 + sR(C + Cp/2)), where Cp is the capacitance of gp to
ground. Cp came out near 430 fF from the high-frequency feedback factor
(mostly the gate of the 200 um pair), against 250 fF for C, so the feedback
factor fell from 0.5 to about 0.3 and lagged by 18 to 20 deg between 90 and
130 MHz. The amplifier alone stayed within 5 deg of
-90 deg up to 200 MHz in the fast range and reached -98 to -101 deg at 200 MHz
in the slow range (folding nodes and the tracked cell behind its switches).

Attempts
--------

The sizes below were tried by editing the capacitor instances in the extracted
netlist of commit 27a4a89 and running the loop arithmetic of write_stb and the
ac run of write_ac on it (runs outside the project that were not kept). Sizes
are the MIM plate in um.

=========================== ========== ================== ==============
Cin and Cf                  peaking    worst peaking      fast bandwidth
                            at tt      of four corners    at tt
=========================== ========== ================== ==============
11 by 11 (as drawn)         0.64 dB    0.81 dB (ff_cold)  408 MHz
Cf 14 by 14, Cin 11 by 11   0.21 dB    not run            174 MHz
Cf 11 by 11, Cin 8 by 8     0.49 dB    not run            211 MHz
both 8 by 8                 1.35 dB    not run            395 MHz
both 14 by 14               0.31 dB    0.40 dB (ff_cold)  433 MHz
both 16 by 16               0.20 dB    0.25 dB (ff_cold)  449 MHz
both 18 by 18               0.12 dB    0.16 dB (ff_cold)  462 MHz
=========================== ========== ================== ==============

The peaking is that of the worse range, always the slow one. With equal
capacitors of 14 to 18 um the fast bandwidth at ss_hot stayed between 257 and
261 MHz.

A larger Cf than Cin cancels the lag, but the write gain then falls to Cin/Cf
above 1/(2 pi Rf Cf), and the bandwidth goes with it. Only a larger C in both
keeps the gain flat and dilutes Cp.

Fix
---

Cin and Cf are now 15.5 um by 21 um (662 fF), the area of the 18 um square.
The plate is tall rather than square so that it fits the height of the input
row beside the feedback resistors, and the core grows 18 um to the left. The
feedback factor now lags by at most 9.7 deg, near 55 MHz at ff_cold, and
stays between 0.36 and 0.39 near crossover.

The figures below come from signoff sim of the write benches on commit 00d1dc8
(extracted core). Peaking and DM margin are those of the slow range and CM
margin that of the fast range, the worse range at every corner.

======== ========= ========== ======== ======== ========= =========
corner   peaking   DM margin  CM       fast bw  slow bw   slow
                              margin                      current
======== ========= ========== ======== ======== ========= =========
tt       0.116 dB  77.2 deg   62.6 deg 461 MHz  282 MHz   39.0 %
ss_hot   0.074 dB  80.4 deg   64.8 deg 261 MHz  192 MHz   38.9 %
ss_cold  0.073 dB  80.5 deg   65.4 deg 292 MHz  225 MHz   38.9 %
ff_cold  0.151 dB  75.8 deg   62.0 deg 631 MHz  353 MHz   39.2 %
======== ========= ========== ======== ======== ========= =========

The output noise at 85 C fell from 455 to 398 uV rms at tt and from 477 to
411 uV rms at ff_cold (noise, commits 27a4a89 and 00d1dc8), because Cf now
takes the noise of Rf off sooner. Start-up at the four corners and the power
at tt did not change (startup and power on both commits).

The larger capacitors slow the recovery of the first cell after a change of
range. On the same mismatch draws (the range_settle decks of commit 00d1dc8,
rerun with the four capacitors set back to 11 um), the first cell written 15 ns
after the change is off by up to 0.350 mV against 0.243 mV, and the cells
written from 31 ns on by up to 0.034 mV against 0.027 mV (ss_hot sample 4).
The range_settle_held row (0.05 mV) is still met.
