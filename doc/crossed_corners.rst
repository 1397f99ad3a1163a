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

The write buffer schematic and the drawn core now have attempt 3, with Rin and
Rf drawn 22.02 um long in the same feedback row and the same core area, and
signoff/core.toml passes DRC and LVS. The other figures of this document come
from the 4.5 kOhm core, because make crossed was not run again.

Trim range
----------

The DAC's unit current follows the readout input pair's gm through its
replica, but the output shift of a code is the input offset that the current
sets, divided by the read feedback factor C/(C + Cp). C is the cell's MIM
capacitance a side and Cp the rest of the read input node: the bus, the cell
switches on it and the amplifier input. The kit's MIM corner moves the area
capacitance (sw_cap_mim_ca, 2.00 fF/um2 typical, 1.78 low, 2.23 high) and the
plate edge (sw_cap_mim_dw, 0.150 um typical, 0.055 low, 0.245 high), so each
11.02 um unit is 249.5 fF typical, 218.3 fF low and 283.0 fF high, -12.5 % and
+13.4 %. Cp stays put, because the extracted bus is fixed and the devices on
it follow the transistor corner. The locked corners hide the effect, because
they pair slow devices, which raise the range, with high capacitance, which
lowers it. The crossed corners add the two.

The resistor and capacitor corners were set apart at ff, 1.9 V and -20 C, and
the transistor corners were run with both typical. The locked and crossed
figures come from ``signoff sim`` of trim_dac on commit 68ab5f1, the others from
plain ngspice runs of the deck that it wrote, with only the corner lines
changed (outside the project, not kept).

.. list-table::
   :header-rows: 1

   * - Devices, supply, temperature
     - Resistors
     - Capacitors
     - Range, mV
   * - ff, 1.9 V, -20 C
     - low
     - low
     - 62.76 (ff_cold)
   * - ff, 1.9 V, -20 C
     - high
     - low
     - 62.87
   * - ff, 1.9 V, -20 C
     - low
     - high
     - 58.90
   * - ff, 1.9 V, -20 C
     - high
     - high
     - 59.00 (ff_cold_highrc)
   * - ss, 1.7 V, 85 C
     - high
     - high
     - 61.19 (ss_hot)
   * - ss, 1.7 V, 85 C
     - low
     - low
     - 65.24 (ss_hot_lowrc)
   * - tt, 1.8 V, 27 C
     - typical
     - typical
     - 61.50 (tt)
   * - ss, 1.7 V, 85 C
     - typical
     - typical
     - 63.05
   * - ff, 1.9 V, -20 C
     - typical
     - typical
     - 60.72

The capacitor corner alone moves the range by a factor of 1.066, and the
resistor corner by 0.2 % against it. (C + Cp)/C gives 1.066 for Cp of about
164 fF a side, a feedback factor of 0.73 low, 0.75 typical and 0.78 high. The
extracted read input bus makes 77 fF of this (62 fF, of which 15 fF lies to
the other side and counts twice in the differential mode). The rest, found by
difference, is the switches of the 16 cells, cell 0's plate wiring and the
amplifier input.

With typical resistors and capacitors the range spreads by 3.8 % over the
transistor corners. An operating point of the readout amplifier in reset with
the DAC at full scale (plain ngspice, not kept) puts 2.9 % of this in the DAC
current over the readout pair's gm, which the replica does not follow exactly:
its pair is 20 um long against 0.3 um and is driven by an 82 mV step, which
compresses it by 24 to 30 %. The other 0.9 % is the amplifier's own conversion
of the input offset to the output. The two terms multiply, and the 6.24 mV
between ff_cold_highrc and ss_hot_lowrc divides in proportion to their
logarithms:

.. list-table::
   :header-rows: 1

   * - Term
     - Share of 6.24 mV
   * - MIM corner through the feedback factor
     - 3.9 mV
   * - DAC current over the readout pair's gm
     - 1.8 mV
   * - amplifier conversion over the transistor corners
     - 0.5 mV

A change to the DAC or its replica can move the centre of the range and its
tilt over the transistor corners, but not the capacitor term. At DC a
capacitor carries no current, so no static bias can follow C. On a
logarithmic scale the window is 6.45 % wide and the capacitor term is 6.2 to
6.4 %. The locked rows add the spread of their 8 mismatch samples, -1.0 % at
ss_hot and +1.4 % at ff_cold on the design as built (sample 6 at ss_hot and
sample 7 at ff_cold, signoff run of commit ebcb824). With equal resistors and
capacitors, the crossed corners then need the range at ss, 1.7 V and 85 C to
exceed that at ff, 1.9 V and -20 C by at most 0.04 to 0.28 %, and the locked
rows need it to exceed by at least 2.1 to 2.4 %. Both can hold only if the capacitor term falls below 5.25 %, that
is, if Cp/(C + Cp) falls from 0.25 to 0.20 or less. That is a change of the
read input node and not of the DAC. About 160 fF of MIM capacitance a side at
the amplifier input would reach 0.20 with no margin, at a feedback factor of
0.61, which would scale the amplifier's offset and noise at the output by 1.24
and slow the read (an estimate, not simulated).

Attempts
~~~~~~~~

Three changes to the DAC were run with trim_dac at the four locked corners and
at the two crossed corners that bound the range (``signoff sim``, one corner a
run, without mismatch). Each attempt is a commit, and commit 6af4caa restores
the DAC of commit 68ab5f1.

.. list-table::
   :header-rows: 1

   * - Design
     - Commit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_lowrc
     - ff_cold_highrc
   * - as built
     - 68ab5f1
     - 61.50
     - 61.19
     - 61.60
     - 62.76
     - **65.24**
     - **59.00**
   * - attempt 1
     - f70ca71
     - 61.40
     - 60.74
     - 62.06
     - 63.23
     - **64.76**
     - **59.45**
   * - attempt 2
     - 3d97d5f
     - 61.42
     - 60.28
     - 61.90
     - 63.60
     - **64.27**
     - **59.79**
   * - attempt 3
     - 1f931be
     - 62.70
     - 62.38
     - 62.79
     - 63.98
     - **66.50**
     - **60.15**

Figures are the trim range in mV. Every run kept the half step between -0.485
and -0.492 of a code step and the held and fresh steps within 0.86 %.

Attempt 1 lowers the replica's tap from 82 mV to 50 mV (one ladder unit over
17) and raises the mirror to 2.4 times the difference. The replica pair then
compresses less, and its tilt over the transistor corners falls from 2.9 % to
1.4 %. On 8 mismatch samples at ff_cold (``signoff sim`` of the DAC of commit
f70ca71) the range spans 62.29 to 64.01 mV, so trim_range_top is missed by
0.007 mV on sample 7 (largest carry DNL 0.0991 LSB).

Attempt 2 keeps the tap and the mirror of attempt 1 and shortens the replica
pair to 3 um at the readout pair's current density (W = 5 um, four fingers),
the length at which an operating-point sweep of the replica gave the flattest
ratio over the corners. It comes closest to the window at the crossed corners,
but the pair has 1/44 of the area of the 20 um pair. On 8 mismatch samples at
ff_cold (``signoff sim`` of commit 3d97d5f) the range spans 61.46 to 65.46 mV,
with three samples above 64 mV (largest carry DNL 0.0984 LSB).

Attempt 3 keeps the replica and takes 156 reference units in place of 159,
which raises the range by 1.9 % and meets the specification's 60 mV at
ff_cold_highrc, the lowest of the crossed corners. The top moves to 66.50 mV, and ff_cold at 63.98 mV leaves
0.02 mV for the +1.4 % of its samples, so trim_range_top would fail (estimated
from the samples of the design as built; not run with mismatch).

None of the three meets the window at every corner and keeps the locked rows,
as the analysis above predicts. The DAC stays as built, the only design run
here that keeps every locked row, and its 59.0 mV at ff_cold_highrc and
65.2 mV at ss_hot_lowrc stand as the best figures. At the low end codes 0 and 127 still reach -29.4 and +29.6 mV,
well beyond the largest pedestal before trim of the 32 mismatch samples
(11.9 mV, pedestal bench). At the high end the LSB of 0.514 mV raises the
rounding bound of 0.75 LSB by 0.007 mV. The miss is listed in
signoff/pending.
