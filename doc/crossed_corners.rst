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

The write buffer's loop gain is at most gm (Rin + Rs), so it follows the
resistor corner. With low resistors at 1.7 V and 85 C, the slow range reaches
only 10.4 (ss_hot_lowrc) and 10.6 (ff_hot_low) against the 12 of the plan.
The slow-range gain then changes by 0.48 % over the 1 V span, against 0.15 to
0.31 % at the other crossed corners. The fast range keeps at least 21. The
locked rows do not hold the loop gain, and the INL that it sets is a figure of
the model. Raising the slow range's gm would cost current against the 40 %
limit, which stands at 39.2 %. The miss is listed in signoff/pending.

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
