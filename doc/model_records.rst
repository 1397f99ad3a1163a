Model records
=============

These records are too long for CI and come from the model of the line
(model/line.py and model/trim.py), with the parameters that the model bench
printed at each corner in the CI run of commit 9ef7e6a. Every figure below is a model figure.
The noise bench of the same run supplies the noise that the model has no
block run for, and each such input is named where it is used.
This file is written by doc/model_records.py (make model-records).

INL over the 1 V span
---------------------

The INL is that of the read of a written cell over the input from -0.5 V
to 0.5 V, through the DC transfer of each range and the read transfer.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL fast, %
     - INL slow, %
     - Write gain fast
     - Write gain slow
     - Source
   * - tt
     - 0.0066
     - 0.0165
     - -0.9537
     - -0.9219
     - model bench, tt
   * - ss_hot
     - 0.0375
     - 0.0392
     - -0.9563
     - -0.9248
     - model bench, ss_hot
   * - ss_cold
     - 0.0285
     - 0.0358
     - -0.9598
     - -0.9335
     - model bench, ss_cold
   * - ff_cold
     - 0.0165
     - 0.0408
     - -0.9488
     - -0.9156
     - model bench, ff_cold

Pedestal over repeated calibrations
-----------------------------------

Each calibration runs the search arithmetic of the trim logic on a zero
at one of 20 points spread evenly over one code step, 500 times a point
(seed 1), with the product's four search pairs and with the one pair
that the transistor benches use. Every decision reads a freshly written
cell, so it sees a new noise sample. The model bench has no block run of the
write noise density, so the rms noise of each decision is the noise bench's
total at that corner (at 85 C, an estimate from .noise), used as an input.
The code step is the model bench's lsb_mv. The comparator offset is 0 or
5 mV. DNL, mismatch and the cell-to-cell spread are not in these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pairs
     - Offset, mV
     - Mean, mV
     - Rms, mV
     - 99.9 %, mV
     - Largest, mV
     - Above 0.6 mV, %
   * - tt
     - 4
     - 0
     - 0.015
     - 0.191
     - 0.598
     - 0.766
     - 0.08
   * - tt
     - 4
     - 5
     - 0.041
     - 0.194
     - 0.551
     - 0.694
     - 0.03
   * - tt
     - 1
     - 0
     - -0.009
     - 0.294
     - 0.910
     - 1.077
     - 3.86
   * - tt
     - 1
     - 5
     - 0.005
     - 0.292
     - 1.005
     - 1.293
     - 3.44
   * - ss_hot
     - 4
     - 0
     - 0.016
     - 0.190
     - 0.598
     - 0.765
     - 0.08
   * - ss_hot
     - 4
     - 5
     - 0.041
     - 0.194
     - 0.550
     - 0.669
     - 0.02
   * - ss_hot
     - 1
     - 0
     - -0.009
     - 0.292
     - 0.909
     - 1.076
     - 3.79
   * - ss_hot
     - 1
     - 5
     - 0.005
     - 0.290
     - 0.956
     - 1.148
     - 3.34
   * - ss_cold
     - 4
     - 0
     - 0.016
     - 0.191
     - 0.601
     - 0.769
     - 0.14
   * - ss_cold
     - 4
     - 5
     - 0.040
     - 0.194
     - 0.577
     - 0.697
     - 0.08
   * - ss_cold
     - 1
     - 0
     - -0.009
     - 0.293
     - 0.914
     - 1.082
     - 4.61
   * - ss_cold
     - 1
     - 5
     - 0.006
     - 0.290
     - 0.938
     - 1.298
     - 3.93
   * - ff_cold
     - 4
     - 0
     - 0.016
     - 0.200
     - 0.632
     - 0.809
     - 0.16
   * - ff_cold
     - 4
     - 5
     - 0.031
     - 0.203
     - 0.632
     - 0.759
     - 0.26
   * - ff_cold
     - 1
     - 0
     - -0.010
     - 0.307
     - 0.961
     - 1.062
     - 5.54
   * - ff_cold
     - 1
     - 5
     - 0.001
     - 0.308
     - 0.986
     - 1.189
     - 5.74

Noise budget
------------

The budget is at 85 C in the fast range. The switch kT/C is computed by the
model. The write resistors and the OTA are not separated, because the model
bench has no block run of the write noise density, and their sum is the
noise bench's write-path figure less the switch kT/C. The readout and read
reset terms are the noise bench's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Term
     - uV rms
     - Source
   * - tt
     - write resistors and OTA, not separated
     - 233
     - noise bench write_uv less the switch kT/C, tt at 85 C
   * - tt
     - switch kT/C
     - 141
     - model, 2kT/C of two 0.5 pF capacitors, tt at 85 C
   * - tt
     - readout
     - 284
     - noise bench read_uv, tt at 85 C
   * - tt
     - read reset kT/C
     - 63
     - noise bench reset_uv, tt at 85 C
   * - tt
     - total
     - 399
     - noise bench total_uv, tt at 85 C
   * - ss_hot
     - write resistors and OTA, not separated
     - 196
     - noise bench write_uv less the switch kT/C, ss_hot at 85 C
   * - ss_hot
     - switch kT/C
     - 141
     - model, 2kT/C of two 0.5 pF capacitors, ss_hot at 85 C
   * - ss_hot
     - readout
     - 306
     - noise bench read_uv, ss_hot at 85 C
   * - ss_hot
     - read reset kT/C
     - 63
     - noise bench reset_uv, ss_hot at 85 C
   * - ss_hot
     - total
     - 395
     - noise bench total_uv, ss_hot at 85 C
   * - ss_cold
     - write resistors and OTA, not separated
     - 196
     - noise bench write_uv less the switch kT/C, ss_cold at 85 C
   * - ss_cold
     - switch kT/C
     - 141
     - model, 2kT/C of two 0.5 pF capacitors, ss_cold at 85 C
   * - ss_cold
     - readout
     - 306
     - noise bench read_uv, ss_cold at 85 C
   * - ss_cold
     - read reset kT/C
     - 63
     - noise bench reset_uv, ss_cold at 85 C
   * - ss_cold
     - total
     - 395
     - noise bench total_uv, ss_cold at 85 C
   * - ff_cold
     - write resistors and OTA, not separated
     - 260
     - noise bench write_uv less the switch kT/C, ff_cold at 85 C
   * - ff_cold
     - switch kT/C
     - 141
     - model, 2kT/C of two 0.5 pF capacitors, ff_cold at 85 C
   * - ff_cold
     - readout
     - 280
     - noise bench read_uv, ff_cold at 85 C
   * - ff_cold
     - read reset kT/C
     - 63
     - noise bench reset_uv, ff_cold at 85 C
   * - ff_cold
     - total
     - 412
     - noise bench total_uv, ff_cold at 85 C
