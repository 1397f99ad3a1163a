Crossed corners
===============

The locked corners pair slow devices with high resistance and capacitance and
fast devices with low, at the supply and temperature that load each block
most. Six more corners cross these pairings inside the specification's ranges
of 1.7 to 1.9 V and -20 to 85 C. They are defined in crossed/crossed.toml and
run by ``make crossed``, outside CI, on the block testbenches without
mismatch. The core is simulated from its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.9 V
     - -20 C
     - high
   * - ff_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_hot_lowrc
     - ss
     - 1.7 V
     - 85 C
     - low
   * - ff_cold_highrc
     - ff
     - 1.9 V
     - -20 C
     - high
   * - sf_cold
     - sf
     - 1.7 V
     - -20 C
     - typical
   * - fs_hot
     - fs
     - 1.7 V
     - 85 C
     - typical

Results
-------

The figures below are from ``make crossed`` on commit ebcb824. Every block
works at every crossed corner. Two figures leave their limits, both at the
corners that pair a resistor or capacitor corner against the usual one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_hot_lowrc
     - ff_cold_highrc
     - sf_cold
     - fs_hot
   * - fast-range bandwidth, MHz
     - at least 150
     - 491
     - 419
     - 322
     - 551
     - 490
     - 280
   * - slow-range bandwidth, MHz
     - at least 60
     - 297
     - 259
     - 228
     - 315
     - 318
     - 200
   * - slow-range current over fast, %
     - at most 40
     - 38.9
     - 39.1
     - 38.9
     - 39.2
     - 39.0
     - 39.0
   * - write buffer DM phase margin, deg
     - at least 60
     - 78.2
     - 76.7
     - 76.6
     - 78.6
     - 75.8
     - 80.3
   * - write buffer CM phase margin, deg
     - at least 45
     - 62.1
     - 63.6
     - 64.1
     - 61.5
     - 61.1
     - 68.6
   * - write loop peaking, dB
     - at most 0.28
     - 0.086
     - 0.144
     - 0.141
     - 0.083
     - 0.132
     - 0.087
   * - fast-range loop gain from the write gain
     - at least 20
     - 31.9
     - 21.3
     - 21.1
     - 32.1
     - 28.9
     - 24.1
   * - slow-range loop gain from the write gain
     - at least 12
     - 16.6
     - **10.6**
     - **10.4**
     - 17.0
     - 14.7
     - 12.3
   * - folding branch over full-scale sink
     - at least 1.3
     - 2.88
     - 2.29
     - 2.11
     - 3.09
     - 2.06
     - 2.74
   * - readout amplifier DM phase margin, deg
     - at least 60
     - 80.8
     - 80.0
     - 75.1
     - 82.1
     - 78.5
     - 74.6
   * - readout amplifier CM phase margin, deg
     - at least 45
     - 66.1
     - 61.2
     - 66.0
     - 61.0
     - 63.0
     - 64.6
   * - trim range, mV
     - 60 to 64
     - 61.7
     - 62.5
     - **65.2**
     - **59.0**
     - 60.9
     - 62.7
   * - half step over one code step
     - -0.6 to -0.4
     - -0.491
     - -0.488
     - -0.488
     - -0.491
     - -0.492
     - -0.487
   * - comparator decision at 0.25 mV, ns
     - at most 10
     - 1.38
     - 1.09
     - 1.56
     - 0.95
     - 1.47
     - 1.32
   * - write buffer start-up CM error, mV
     - at most 10
     - 5.0
     - 5.5
     - 4.0
     - 5.0
     - 0.07
     - 0.12
   * - readout start-up CM error, mV
     - at most 10
     - 3.9
     - 0.33
     - 7.0
     - 1.1
     - 4.4
     - 3.4

The range-change bench gives at most 0.018 mV between the first cell and the
last at every crossed corner. Without mismatch this figure stays small, so it
says only that the legs switch cleanly there.

Slow-range loop gain
--------------------

The write buffer is an inverting stage with Rin = Rf = R, and R is also the DC
load of its outputs. With gm the transconductance that reaches the output (the
pair's gm less the part lost into the folding node) and Ro the output
resistance of the OTA with its cmfb sense resistors, the loop gain that the
write gain implies is L = (gm R - 1) / (2 (1 + R/Ro)). The factor of 2 is the
feedthrough of the input through Rin and Rf (note "Write gain error twice that
of the loop gain"). The table gives the parts of the slow range on the product
schematic, from an operating point and a 10 Hz ac run of the buffer alone at
each corner (signoff sim with a probe deck outside the project, not kept). The
formula gives write_dc's figure to within 0.01 at each of these corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - R, kOhm
     - pair gm, mS
     - gm at the output, mS
     - Ro, kOhm
     - gm R
     - L (write_dc)
   * - ss_hot_lowrc
     - 3.94
     - 6.50
     - 5.81
     - 83.8
     - 22.9
     - 10.44
   * - ff_hot_low
     - 4.00
     - 6.71
     - 5.86
     - 72.2
     - 23.4
     - 10.62
   * - tt
     - 4.50
     - 7.38
     - 6.59
     - 85.6
     - 29.7
     - 13.63
   * - ss_hot
     - 5.25
     - 6.50
     - 5.81
     - 94.7
     - 30.5
     - 13.97
   * - ss_cold
     - 4.98
     - 7.91
     - 7.10
     - 92.5
     - 35.4
     - 16.31
   * - ff_cold
     - 3.80
     - 8.24
     - 7.33
     - 71.5
     - 27.8
     - 12.73

The loop gain follows the product gm R. The low resistor corner gives about
25 % less R than the high one, and heat raises R by about 5 % from -20 C to
85 C. The pair runs from a fixed bias current near weak inversion (0.36 mA a
side in the slow range), so its gm falls by about 18 % from -20 C to 85 C. The
locked corners pair high resistors with heat (ss_hot) and low resistors with
cold (ff_cold). The crossed corners put low resistors and heat together, and
gm R drops to 22.9. Ro hardly moves with temperature. Its conductance is
shared about equally between the cmfb sense resistors (182 kOhm a side at
ss_hot_lowrc) and the PMOS side of the folded cascode (170 kOhm). R/Ro is only
5 %, so Ro costs little. The folding node takes 11 % of the pair's signal
current, because the slow branch leaves the cascode with 2.2 mS against
0.26 mS of pair and top-source conductance on that node.

A loop gain of 12 needs gm R of 26.1 at ss_hot_lowrc and 26.3 at ff_hot_low,
14 % and 12 % more than now. With R as it is, an ideal cascode and an infinite
Ro would give only (6.50 mS x 3.94 kOhm - 1) / 2 = 12.3 at ss_hot_lowrc. More
pair current would cost supply current, and the slow range already draws 38.9
to 39.2 % of the fast range's current against the limit of 40 %. The remaining
lever is R. At the gm of ss_hot_lowrc, R must be at least 4.53 kOhm there,
that is 5.2 kOhm at tt.

Three changes of the write buffer schematic were tried. Each was run with
write_dc at the two worst crossed corners and at the four locked corners, by
``signoff sim crossed/crossed.toml write_dc --schematic --samples 0``, on the
schematic of commit 25c0efb with the change applied.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Change
     - ss_hot_lowrc
     - ff_hot_low
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - least fast-range loop gain
     - least branch ratio
   * - product
     - none
     - **10.44**
     - **10.62**
     - 13.63
     - 13.97
     - 16.31
     - 12.73
     - 21.09
     - 2.11
   * - attempt 1
     - every vbp top unit (M3, M4, M3F, M4F, MCT, MBP, ML3) 8 um by 0.5 um in place of 4 by 0.25, and M5, M6 and MBPK 10 um by 0.5 um in place of 5 by 0.25
     - **10.88**
     - **11.28**
     - 14.31
     - 14.63
     - 17.09
     - 13.44
     - 20.87
     - 1.88
   * - attempt 2
     - slow tail MT 86 units in place of 78, slow sinks M9 and M10 3 units in place of 4
     - **10.97**
     - **11.11**
     - 14.35
     - 14.67
     - 17.12
     - 13.42
     - 21.72
     - 1.56
   * - attempt 3
     - Rin and Rf 22.02 um long in place of 18.35 um (5.4 kOhm at tt), capacitors unchanged
     - 12.39
     - 12.58
     - 16.13
     - 16.52
     - 19.28
     - 15.06
     - 24.66
     - 2.48

Attempt 1 raises Ro to 134 kOhm at ss_hot_lowrc, where the sense resistors now
set most of it, and brings 92 % of the pair's signal current to the output
instead of 89 %. The top units then carry 3 % less at ss_hot_lowrc, which
takes 9 % off the slow branch. Attempt 2 moves eight tail units (about 40 uA a
side) from the folding branch into the pair without changing the top sources.
A tail of 90 units reaches 11.09 and 11.20 but leaves the branch at 1.298
times the full-scale sink, under the 1.3 of row write_branch_ratio.

Attempt 3 meets 12 at every corner. It was also run with write_dc at the four
other crossed corners, where it gives 19.56 (ss_cold_high), 19.99
(ff_cold_highrc), 17.38 (sf_cold) and 14.56 (fs_hot) against 16.55, 16.95,
14.70 and 12.30 on the product schematic. The outputs sink 15 % less current
at full scale, so the branch ratio rises, and the slow gain changes by 0.32 %
over the 1 V span at ss_hot_lowrc instead of 0.48 %. The supply currents are
unchanged, because R carries no DC current at a balanced input. The table
compares the other rows of the write buffer on the schematic (signoff sim of
write_stb, write_ac and noise with ``--schematic``, the noise at 85 C at each
corner as its row runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - DM margin, deg
     - CM margin, deg
     - peaking, dB
     - fast bandwidth, MHz
     - slow bandwidth, MHz
     - slow current, %
     - noise, uV rms
   * - tt
     - product
     - 78.1
     - 61.2
     - 0.081
     - 559
     - 367
     - 38.97
     - 403.8
   * - tt
     - attempt 3
     - 78.1
     - 60.6
     - 0.079
     - 555
     - 361
     - 38.97
     - 404.9
   * - ss_hot
     - product
     - 81.9
     - 64.3
     - 0.047
     - 291
     - 228
     - 38.86
     - 396.1
   * - ss_hot
     - attempt 3
     - 81.9
     - 63.7
     - 0.048
     - 289
     - 225
     - 38.86
     - 397.2
   * - ss_cold
     - product
     - 81.8
     - 65.1
     - 0.046
     - 321
     - 265
     - 38.95
     - 396.1
   * - ss_cold
     - attempt 3
     - 81.8
     - 64.5
     - 0.046
     - 320
     - 262
     - 38.95
     - 397.2
   * - ff_cold
     - product
     - 76.3
     - 60.2
     - 0.110
     - 823
     - 488
     - 39.16
     - 420.7
   * - ff_cold
     - attempt 3
     - 76.4
     - 59.4
     - 0.105
     - 816
     - 480
     - 39.16
     - 422.1
   * - ss_hot_lowrc
     - product
     - 77.9
     - 64.0
     - 0.098
     - 374
     - 285
     - 38.86
     - not run
   * - ss_hot_lowrc
     - attempt 3
     - 78.0
     - 63.0
     - 0.098
     - 370
     - 279
     - 38.86
     - not run
   * - ff_hot_low
     - product
     - 77.9
     - 62.9
     - 0.102
     - 512
     - 341
     - 39.14
     - not run
   * - ff_hot_low
     - attempt 3
     - 78.0
     - 61.9
     - 0.100
     - 508
     - 334
     - 39.14
     - not run

The write noise rises by at most 1.9 uV. R sets the feedback only below
1/(2 pi R Cin), about 45 MHz with 5.4 kOhm and 662 fF, which is well under the
write bandwidth. Cin and Cf set it above. The noise deck probes the cell 0
plates by the names of the extracted core, so it was run on the schematic from
a copy with the schematic's names (note "Noise bench on the schematic"). The
bandwidth and peaking rows are judged on the extracted core, and these
schematic figures only compare the two resistor values.

The write buffer schematic now has attempt 3. The drawn core still has Rin and
Rf of 18.35 um, so its layout no longer matches the schematic, and every
extracted figure in this document is that of the 4.5 kOhm core until the
layout draws 22.02 um. LVS was not run with the new schematic, nor were
startup, range_settle, pedestal, line, power and the model.

Trim range
----------

The trim range moves with the MIM capacitor corner. At ff, 1.9 V and -20 C
it is 62.9 mV with high resistors and low capacitors and 58.9 mV with low
resistors and high capacitors (two trim_dac runs outside the project, not
kept). The DAC's unit current follows the readout input pair's gm through
its replica, but the shift at the output also carries the read feedback
factor, which the cell capacitance sets and the replica does not see. The
range therefore spans 59.0 to 65.2 mV over the crossed corners, wider than
the 60 to 64 mV window. At the low end codes 0 and 127 still reach
-29.4 and +29.6 mV, well beyond the largest pedestal before trim of the 32
mismatch samples (11.9 mV, pedestal bench). At the high end the LSB of 0.514 mV raises the
rounding bound of 0.75 LSB by 0.008 mV. The miss is listed in signoff/pending.
