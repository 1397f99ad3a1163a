Model records
=============

These records are too long for CI. They come from the model of the line
(model/line.py and model/trim.py) with the parameters that the model bench
printed at each corner, and from the noise bench and the mismatch rows of the
run for the inputs that the model bench does not measure, each named where it
is used. Every figure below is a model figure. The run is the model bench of
commit 8f75ec0, run by signoff sim at each corner one at a time, with the
noise bench and the mismatch rows of the CI run of commit 9ef7e6a. This file
is written by doc/model_records.py (make model-records).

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

Noise
-----

The model bench runs a noise analysis of the line with cell 0 tracking in
the fast range, at the corner and its temperature, and splits the density
at the cell into its device parts. The model fits the write resistors as
a white density behind one pole and the OTA as a white density with a
flicker part, both through the fitted write path, and integrates each from
1 kHz. The parameters of the fits are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature, C
     - Resistors, nV/rtHz
     - Resistor pole, MHz
     - OTA white, nV/rtHz
     - Flicker corner, MHz
     - Flicker slope
   * - tt
     - 27
     - 16.86
     - 50.1
     - 6.71
     - 4.89
     - 0.87
   * - ss_hot
     - 85
     - 19.89
     - 38.6
     - 7.80
     - 3.59
     - 0.87
   * - ss_cold
     - -20
     - 16.33
     - 40.7
     - 5.79
     - 6.26
     - 0.87
   * - ff_cold
     - -20
     - 14.18
     - 67.0
     - 5.83
     - 7.03
     - 0.87

The budget below gives each term of the model at the cell and, beside
it, the integral of the same devices' part in the bench's noise run from
1 kHz to 20 GHz. The switch kT/C of the model is 2kT/C of the two 0.5 pF
capacitors, and the run's figure beside it is the part of the cell 0
switches alone. The readout and read reset terms have no block run in the
model bench, so the budget takes them from the noise bench of the same run
at 85 C, as its read_uv and reset_uv. The total is therefore conservative
at the corners below 85 C. The noise bench's own total at 85 C is given
for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Term
     - uV rms
     - Noise run, uV rms
     - Source
   * - tt
     - write resistors
     - 144
     - 144
     - model bench, block run
   * - tt
     - OTA
     - 172
     - 174
     - model bench, block run
   * - tt
     - switch kT/C
     - 129
     - 98
     - model, 2kT/C of two 0.5 pF capacitors
   * - tt
     - readout
     - 284
     - 
     - noise bench read_uv at 85 C, no block run
   * - tt
     - read reset kT/C
     - 63
     - 
     - noise bench reset_uv at 85 C, no block run
   * - tt
     - total
     - 390
     - 
     - model, root sum of squares
   * - tt
     - noise bench total at 85 C
     - 399
     - 
     - noise bench total_uv, transistors
   * - ss_hot
     - write resistors
     - 146
     - 146
     - model bench, block run
   * - ss_hot
     - OTA
     - 154
     - 157
     - model bench, block run
   * - ss_hot
     - switch kT/C
     - 141
     - 106
     - model, 2kT/C of two 0.5 pF capacitors
   * - ss_hot
     - readout
     - 306
     - 
     - noise bench read_uv at 85 C, no block run
   * - ss_hot
     - read reset kT/C
     - 63
     - 
     - noise bench reset_uv at 85 C, no block run
   * - ss_hot
     - total
     - 403
     - 
     - model, root sum of squares
   * - ss_hot
     - noise bench total at 85 C
     - 395
     - 
     - noise bench total_uv, transistors
   * - ss_cold
     - write resistors
     - 123
     - 123
     - model bench, block run
   * - ss_cold
     - OTA
     - 124
     - 126
     - model bench, block run
   * - ss_cold
     - switch kT/C
     - 118
     - 88
     - model, 2kT/C of two 0.5 pF capacitors
   * - ss_cold
     - readout
     - 306
     - 
     - noise bench read_uv at 85 C, no block run
   * - ss_cold
     - read reset kT/C
     - 63
     - 
     - noise bench reset_uv at 85 C, no block run
   * - ss_cold
     - total
     - 377
     - 
     - model, root sum of squares
   * - ss_cold
     - noise bench total at 85 C
     - 395
     - 
     - noise bench total_uv, transistors
   * - ff_cold
     - write resistors
     - 140
     - 140
     - model bench, block run
   * - ff_cold
     - OTA
     - 177
     - 179
     - model bench, block run
   * - ff_cold
     - switch kT/C
     - 118
     - 91
     - model, 2kT/C of two 0.5 pF capacitors
   * - ff_cold
     - readout
     - 280
     - 
     - noise bench read_uv at 85 C, no block run
   * - ff_cold
     - read reset kT/C
     - 63
     - 
     - noise bench reset_uv at 85 C, no block run
   * - ff_cold
     - total
     - 384
     - 
     - model, root sum of squares
   * - ff_cold
     - noise bench total at 85 C
     - 412
     - 
     - noise bench total_uv, transistors

Pedestal over repeated calibrations
-----------------------------------

Each calibration runs the search arithmetic of the trim logic on one line,
with the product's four search pairs and with the one pair that the
transistor benches use. The line's zero takes each of 40 points spread evenly
over the code steps either side of the 63/64 carry in turn, which is
where the carry DNL acts. Every other input is drawn again for each line,
100000 lines a row, from a generator of seed 1:

- The noise of each decision has the rms of the table below, which is the
  total of the noise budget, and is drawn afresh for every decision, because
  each decision reads a cell written just before it.
- The comparator offset is normal with the sigma of the comparator_offset
  row. The part of it that the swap leaves is one of the comparator_swap
  figures of the tt samples, with either sign.
- A mismatch sample of the corner gives the major-carry DNL of the trim_dnl
  row, with either sign, placed at the carry, and the cell spread of the
  cell_spread row. The 16 cell pedestals of the line are drawn with exactly
  that rms about their mean.

Decision k of a calibration reads cell k mod 16, as the trim sequence does,
so each search sees the pedestal of the cells it reads, and the residual is
that of the mean of the 16 cells at the code found. The half step is the
trim_half_step figure of the corner, and the code step is the model bench's
lsb_mv. The comparator's own noise is not in these figures, because no bench
measures it. The inputs of each corner are below (values.csv is the run's
table of every row's figures).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Value
     - Source
   * - tt
     - code step
     - 0.4788 mV
     - model bench lsb_mv
   * - tt
     - noise of a decision
     - 390 uV rms
     - total of the noise budget
   * - tt
     - half step
     - 0.490 LSB
     - values.csv trim_half_step, tt
   * - tt
     - comparator offset
     - 2.154 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - tt
     - swap residual
     - 0.0008 to 0.0207 mV
     - values.csv comparator_swap, each tt sample
   * - tt
     - carry DNL
     - 0.0281 to 0.0864 LSB
     - values.csv trim_dnl, tt, each sample
   * - tt
     - cell spread
     - 0.0919 to 0.1249 mV rms
     - values.csv cell_spread, tt, each sample
   * - ss_hot
     - code step
     - 0.4782 mV
     - model bench lsb_mv
   * - ss_hot
     - noise of a decision
     - 403 uV rms
     - total of the noise budget
   * - ss_hot
     - half step
     - 0.485 LSB
     - values.csv trim_half_step, ss_hot
   * - ss_hot
     - comparator offset
     - 2.154 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - ss_hot
     - swap residual
     - 0.0008 to 0.0207 mV
     - values.csv comparator_swap, each tt sample
   * - ss_hot
     - carry DNL
     - 0.0293 to 0.0993 LSB
     - values.csv trim_dnl, larger of the tt and ff_cold figures of each sample, as the row has no ss_hot samples
   * - ss_hot
     - cell spread
     - 0.0716 to 0.0983 mV rms
     - values.csv cell_spread, ss_hot, each sample
   * - ss_cold
     - code step
     - 0.4808 mV
     - model bench lsb_mv
   * - ss_cold
     - noise of a decision
     - 377 uV rms
     - total of the noise budget
   * - ss_cold
     - half step
     - 0.491 LSB
     - values.csv trim_half_step, ss_cold
   * - ss_cold
     - comparator offset
     - 2.154 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - ss_cold
     - swap residual
     - 0.0008 to 0.0207 mV
     - values.csv comparator_swap, each tt sample
   * - ss_cold
     - carry DNL
     - 0.0293 to 0.0993 LSB
     - values.csv trim_dnl, larger of the tt and ff_cold figures of each sample, as the row has no ss_cold samples
   * - ss_cold
     - cell spread
     - 0.0774 to 0.0993 mV rms
     - values.csv cell_spread, ss_cold, each sample
   * - ff_cold
     - code step
     - 0.5057 mV
     - model bench lsb_mv
   * - ff_cold
     - noise of a decision
     - 384 uV rms
     - total of the noise budget
   * - ff_cold
     - half step
     - 0.492 LSB
     - values.csv trim_half_step, ff_cold
   * - ff_cold
     - comparator offset
     - 2.154 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - ff_cold
     - swap residual
     - 0.0008 to 0.0207 mV
     - values.csv comparator_swap, each tt sample
   * - ff_cold
     - carry DNL
     - 0.0293 to 0.0993 LSB
     - values.csv trim_dnl, ff_cold, each sample
   * - ff_cold
     - cell spread
     - 0.1116 to 0.1493 mV rms
     - values.csv cell_spread, ff_cold, each sample

The pedestal of the first rows of each corner holds every input above, and
the rows marked as quantisation and noise leave out the comparator, DNL and
cell terms, for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Terms
     - Pairs
     - Mean, mV
     - Rms, mV
     - 99.9 %, mV
     - Largest, mV
     - Above 0.6 mV, %
   * - tt
     - all
     - 4
     - 0.027
     - 0.194
     - 0.594
     - 0.767
     - 0.07
   * - tt
     - all
     - 1
     - -0.004
     - 0.294
     - 0.958
     - 1.269
     - 3.77
   * - tt
     - quantisation and noise
     - 4
     - 0.029
     - 0.192
     - 0.575
     - 0.742
     - 0.04
   * - tt
     - quantisation and noise
     - 1
     - -0.003
     - 0.285
     - 0.910
     - 1.173
     - 3.11
   * - ss_hot
     - all
     - 4
     - 0.026
     - 0.196
     - 0.598
     - 0.774
     - 0.08
   * - ss_hot
     - all
     - 1
     - -0.005
     - 0.297
     - 0.980
     - 1.267
     - 4.05
   * - ss_hot
     - quantisation and noise
     - 4
     - 0.028
     - 0.194
     - 0.574
     - 0.741
     - 0.04
   * - ss_hot
     - quantisation and noise
     - 1
     - -0.004
     - 0.290
     - 0.932
     - 1.219
     - 3.48
   * - ss_cold
     - all
     - 4
     - 0.028
     - 0.192
     - 0.586
     - 0.759
     - 0.08
   * - ss_cold
     - all
     - 1
     - -0.003
     - 0.287
     - 0.938
     - 1.274
     - 3.76
   * - ss_cold
     - quantisation and noise
     - 4
     - 0.029
     - 0.191
     - 0.553
     - 0.745
     - 0.04
   * - ss_cold
     - quantisation and noise
     - 1
     - -0.003
     - 0.280
     - 0.890
     - 1.178
     - 3.37
   * - ff_cold
     - all
     - 4
     - 0.029
     - 0.201
     - 0.607
     - 0.835
     - 0.14
   * - ff_cold
     - all
     - 1
     - -0.003
     - 0.301
     - 0.986
     - 1.340
     - 4.61
   * - ff_cold
     - quantisation and noise
     - 4
     - 0.031
     - 0.199
     - 0.582
     - 0.759
     - 0.05
   * - ff_cold
     - quantisation and noise
     - 1
     - -0.003
     - 0.289
     - 0.936
     - 1.163
     - 3.76
