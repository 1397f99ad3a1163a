Model records
=============

These records are too long for CI. They come from the model of the line
(model/line.py and model/trim.py) with the parameters and noise terms that the
model bench printed at each corner, and from the mismatch rows and trim_dac
runs of a sign-off run for the inputs that the model bench does not measure,
each named where it is used. Every figure below is a model figure. The run is
the CI run of commit cb931b9. This file is written by doc/model_records.py
(make model-records).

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
     - 0.0048
     - 0.0077
     - -0.9601
     - -0.9333
     - model bench, tt
   * - ss_hot
     - 0.0359
     - 0.0349
     - -0.9624
     - -0.9358
     - model bench, ss_hot
   * - ss_cold
     - 0.0230
     - 0.0285
     - -0.9654
     - -0.9432
     - model bench, ss_cold
   * - ff_cold
     - 0.0158
     - 0.0337
     - -0.9559
     - -0.9278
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
     - 18.43
     - 42.3
     - 6.85
     - 4.63
     - 0.87
   * - ss_hot
     - 85
     - 21.75
     - 32.5
     - 7.96
     - 3.41
     - 0.87
   * - ss_cold
     - -20
     - 17.85
     - 34.3
     - 5.92
     - 5.93
     - 0.87
   * - ff_cold
     - -20
     - 15.50
     - 56.5
     - 5.97
     - 6.63
     - 0.87

A second noise analysis of the same run reads cell 0 with the read reset
open and gives the readout noise at the output, integrated from 1 kHz to
20 GHz. Its parts are below, with the read input bus capacitance that the
run measures in reset on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier, uV
     - Trim DAC, uV
     - Core, uV
     - Rest, uV
     - Readout, uV
     - Read bus, fF a side
   * - tt
     - 242
     - 50
     - 71
     - 23
     - 258
     - 121.1
   * - ss_hot
     - 275
     - 56
     - 115
     - 26
     - 305
     - 123.8
   * - ss_cold
     - 238
     - 51
     - 112
     - 21
     - 269
     - 123.0
   * - ff_cold
     - 221
     - 47
     - 51
     - 19
     - 232
     - 118.3

The comparator's own noise is an estimate from noise analysis of the
comparator alone, because ngspice has no noise in a transient run. It has
two parts. The hold capacitors take kT/C from their switches when the clock
rises, and the noise run gives it with the capacitance that the hold nodes
really carry. The input pair's noise is averaged over the integration
phase, from the clock edge to the turn-on of a latch NMOS, which a
transient decision at zero input measures. The pair's input-referred
density comes from a noise run with the held inputs at the common mode of
that phase and the latch nodes held at the supply, and is weighted by
sinc^2(pi f T) over the integration time T from 1 kHz up. The noise of
the regeneration that follows is left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold, fF a side
     - Hold kT/C, uV
     - Integration, ps
     - Held common mode, V
     - Input pair, uV
     - Comparator, uV
   * - tt
     - 135
     - 247
     - 208
     - 0.811
     - 388
     - 460
   * - ss_hot
     - 157
     - 251
     - 235
     - 0.821
     - 435
     - 502
   * - ss_cold
     - 170
     - 203
     - 267
     - 0.823
     - 323
     - 382
   * - ff_cold
     - 121
     - 240
     - 186
     - 0.801
     - 350
     - 424

The budget below gives each term of the model at the corner's temperature
and, beside the write terms, the integral of the same devices' part in
the write noise run from 1 kHz to 20 GHz. The switch kT/C of the model is
2kT/C of the two 0.5 pF capacitors, and the run's figure beside it is the
part of the cell 0 switches alone. The read reset leaves kT/C of the read
input bus, which the read carries to the output as q/Cs on each side. The
output total holds the write, readout and read reset terms, and the
decision total adds the comparator. The noise bench's own output total at
85 C is given for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - Term
     - uV rms
     - Noise run, uV rms
     - Source
   * - tt
     - write resistors
     - 145
     - 145
     - model bench, write noise run
   * - tt
     - OTA
     - 175
     - 175
     - model bench, write noise run
   * - tt
     - switch kT/C
     - 129
     - 98
     - model, 2kT/C of two 0.5 pF capacitors
   * - tt
     - readout
     - 258
     - 
     - model bench, read noise run
   * - tt
     - read reset kT/C
     - 63
     - 
     - model, kT/C of the read input bus, 121 fF a side
   * - tt
     - output total
     - 373
     - 
     - model, root sum of squares
   * - tt
     - comparator hold kT/C
     - 247
     - 
     - model bench, comparator noise run
   * - tt
     - comparator input pair
     - 388
     - 
     - model bench, averaged over 208 ps
   * - tt
     - decision total
     - 592
     - 
     - model, root sum of squares
   * - tt
     - noise bench total at 85 C
     - 400
     - 
     - noise bench total_uv, transistors
   * - ss_hot
     - write resistors
     - 148
     - 147
     - model bench, write noise run
   * - ss_hot
     - OTA
     - 156
     - 159
     - model bench, write noise run
   * - ss_hot
     - switch kT/C
     - 141
     - 106
     - model, 2kT/C of two 0.5 pF capacitors
   * - ss_hot
     - readout
     - 305
     - 
     - model bench, read noise run
   * - ss_hot
     - read reset kT/C
     - 70
     - 
     - model, kT/C of the read input bus, 124 fF a side
   * - ss_hot
     - output total
     - 405
     - 
     - model, root sum of squares
   * - ss_hot
     - comparator hold kT/C
     - 251
     - 
     - model bench, comparator noise run
   * - ss_hot
     - comparator input pair
     - 435
     - 
     - model bench, averaged over 235 ps
   * - ss_hot
     - decision total
     - 645
     - 
     - model, root sum of squares
   * - ss_hot
     - noise bench total at 85 C
     - 396
     - 
     - noise bench total_uv, transistors
   * - ss_cold
     - write resistors
     - 125
     - 125
     - model bench, write noise run
   * - ss_cold
     - OTA
     - 126
     - 127
     - model bench, write noise run
   * - ss_cold
     - switch kT/C
     - 118
     - 88
     - model, 2kT/C of two 0.5 pF capacitors
   * - ss_cold
     - readout
     - 269
     - 
     - model bench, read noise run
   * - ss_cold
     - read reset kT/C
     - 59
     - 
     - model, kT/C of the read input bus, 123 fF a side
   * - ss_cold
     - output total
     - 348
     - 
     - model, root sum of squares
   * - ss_cold
     - comparator hold kT/C
     - 203
     - 
     - model bench, comparator noise run
   * - ss_cold
     - comparator input pair
     - 323
     - 
     - model bench, averaged over 267 ps
   * - ss_cold
     - decision total
     - 516
     - 
     - model, root sum of squares
   * - ss_cold
     - noise bench total at 85 C
     - 396
     - 
     - noise bench total_uv, transistors
   * - ff_cold
     - write resistors
     - 142
     - 142
     - model bench, write noise run
   * - ff_cold
     - OTA
     - 180
     - 180
     - model bench, write noise run
   * - ff_cold
     - switch kT/C
     - 118
     - 91
     - model, 2kT/C of two 0.5 pF capacitors
   * - ff_cold
     - readout
     - 232
     - 
     - model bench, read noise run
   * - ff_cold
     - read reset kT/C
     - 58
     - 
     - model, kT/C of the read input bus, 118 fF a side
   * - ff_cold
     - output total
     - 352
     - 
     - model, root sum of squares
   * - ff_cold
     - comparator hold kT/C
     - 240
     - 
     - model bench, comparator noise run
   * - ff_cold
     - comparator input pair
     - 350
     - 
     - model bench, averaged over 186 ps
   * - ff_cold
     - decision total
     - 551
     - 
     - model, root sum of squares
   * - ff_cold
     - noise bench total at 85 C
     - 414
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

- The noise of each decision has the rms of the decision total of the
  noise budget, and is drawn afresh for every decision, because each
  decision reads a cell written just before it.
- The comparator offset is normal with the sigma of the comparator_offset
  row. The part of it that the swap leaves is one of the comparator_swap
  figures of the tt samples, with either sign.
- A mismatch sample of the corner gives the major-carry DNL, with either
  sign, placed at the carry, and the cell spread of the cell_spread row.
  The 16 cell pedestals of the line are drawn with exactly that rms about
  their mean.

The DNL of a sample is that of the trim_dnl row where the row has the
corner, and otherwise the dnl_carry_lsb that the trim_dac runs of the same
sample printed in the run. A corner that neither has takes the largest
figure of each sample over the corners that have one. Decision k of a
calibration reads cell k mod 16, as the trim sequence does, so each search
sees the pedestal of the cells it reads, and the residual is that of the
mean of the 16 cells at the code found. The half step is the
trim_half_step figure of the corner, and the code step is the model
bench's lsb_mv. The inputs of each corner are below (values.csv is the
run's table of every row's figures).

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
     - 592 uV rms
     - decision total of the noise budget
   * - tt
     - half step
     - 0.489 LSB
     - values.csv trim_half_step, tt
   * - tt
     - comparator offset
     - 2.153 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - tt
     - swap residual
     - 0.0009 to 0.0287 mV
     - values.csv comparator_swap, each tt sample
   * - tt
     - carry DNL
     - 0.0296 to 0.0842 LSB
     - values.csv trim_dnl, tt, each sample
   * - tt
     - cell spread
     - 0.0663 to 0.1242 mV rms
     - values.csv cell_spread, tt, each sample
   * - ss_hot
     - code step
     - 0.4782 mV
     - model bench lsb_mv
   * - ss_hot
     - noise of a decision
     - 645 uV rms
     - decision total of the noise budget
   * - ss_hot
     - half step
     - 0.485 LSB
     - values.csv trim_half_step, ss_hot
   * - ss_hot
     - comparator offset
     - 2.153 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - ss_hot
     - swap residual
     - 0.0009 to 0.0287 mV
     - values.csv comparator_swap, each tt sample
   * - ss_hot
     - carry DNL
     - 0.0327 to 0.0782 LSB
     - dnl_carry_lsb of the trim_dac runs, ss_hot, each sample
   * - ss_hot
     - cell spread
     - 0.0515 to 0.0950 mV rms
     - values.csv cell_spread, ss_hot, each sample
   * - ss_cold
     - code step
     - 0.4808 mV
     - model bench lsb_mv
   * - ss_cold
     - noise of a decision
     - 516 uV rms
     - decision total of the noise budget
   * - ss_cold
     - half step
     - 0.490 LSB
     - values.csv trim_half_step, ss_cold
   * - ss_cold
     - comparator offset
     - 2.153 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - ss_cold
     - swap residual
     - 0.0009 to 0.0287 mV
     - values.csv comparator_swap, each tt sample
   * - ss_cold
     - carry DNL
     - 0.0327 to 0.0988 LSB
     - largest of the tt, ss_hot and ff_cold figures of each sample, as no run has ss_cold samples
   * - ss_cold
     - cell spread
     - 0.0534 to 0.0968 mV rms
     - values.csv cell_spread, ss_cold, each sample
   * - ff_cold
     - code step
     - 0.5059 mV
     - model bench lsb_mv
   * - ff_cold
     - noise of a decision
     - 551 uV rms
     - decision total of the noise budget
   * - ff_cold
     - half step
     - 0.492 LSB
     - values.csv trim_half_step, ff_cold
   * - ff_cold
     - comparator offset
     - 2.153 mV sigma
     - values.csv comparator_offset, sigma over the tt samples
   * - ff_cold
     - swap residual
     - 0.0009 to 0.0287 mV
     - values.csv comparator_swap, each tt sample
   * - ff_cold
     - carry DNL
     - 0.0301 to 0.0988 LSB
     - values.csv trim_dnl, ff_cold, each sample
   * - ff_cold
     - cell spread
     - 0.0866 to 0.1457 mV rms
     - values.csv cell_spread, ff_cold, each sample

The first rows of each corner hold every input above. The rows without
the comparator noise take the output total of the noise budget as the
noise of a decision, and the rows marked as quantisation and noise leave
out the comparator offset, the DNL and the cell terms, for comparison.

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
     - 0.231
     - 0.742
     - 0.936
     - 0.71
   * - tt
     - all
     - 1
     - -0.004
     - 0.385
     - 1.269
     - 1.772
     - 11.51
   * - tt
     - all but the comparator noise
     - 4
     - 0.027
     - 0.192
     - 0.589
     - 0.757
     - 0.06
   * - tt
     - all but the comparator noise
     - 1
     - -0.004
     - 0.287
     - 0.934
     - 1.269
     - 3.28
   * - tt
     - quantisation and noise
     - 4
     - 0.024
     - 0.225
     - 0.694
     - 0.934
     - 0.45
   * - tt
     - quantisation and noise
     - 1
     - -0.007
     - 0.369
     - 1.221
     - 1.724
     - 9.79
   * - ss_hot
     - all
     - 4
     - 0.025
     - 0.242
     - 0.765
     - 1.006
     - 1.04
   * - ss_hot
     - all
     - 1
     - -0.006
     - 0.409
     - 1.348
     - 1.843
     - 13.71
   * - ss_hot
     - all but the comparator noise
     - 4
     - 0.026
     - 0.196
     - 0.598
     - 0.775
     - 0.08
   * - ss_hot
     - all but the comparator noise
     - 1
     - -0.005
     - 0.298
     - 0.980
     - 1.267
     - 4.03
   * - ss_hot
     - quantisation and noise
     - 4
     - 0.024
     - 0.233
     - 0.741
     - 1.004
     - 0.68
   * - ss_hot
     - quantisation and noise
     - 1
     - -0.007
     - 0.391
     - 1.339
     - 1.961
     - 11.82
   * - ss_cold
     - all
     - 4
     - 0.027
     - 0.217
     - 0.674
     - 0.942
     - 0.44
   * - ss_cold
     - all
     - 1
     - -0.004
     - 0.350
     - 1.177
     - 1.755
     - 8.94
   * - ss_cold
     - all but the comparator noise
     - 4
     - 0.027
     - 0.188
     - 0.569
     - 0.761
     - 0.04
   * - ss_cold
     - all but the comparator noise
     - 1
     - -0.003
     - 0.275
     - 0.889
     - 1.222
     - 2.93
   * - ss_cold
     - quantisation and noise
     - 4
     - 0.025
     - 0.212
     - 0.649
     - 0.889
     - 0.28
   * - ss_cold
     - quantisation and noise
     - 1
     - -0.006
     - 0.338
     - 1.106
     - 1.635
     - 8.04
   * - ff_cold
     - all
     - 4
     - 0.029
     - 0.230
     - 0.734
     - 0.962
     - 0.77
   * - ff_cold
     - all
     - 1
     - -0.004
     - 0.373
     - 1.240
     - 1.828
     - 10.93
   * - ff_cold
     - all but the comparator noise
     - 4
     - 0.030
     - 0.196
     - 0.582
     - 0.749
     - 0.08
   * - ff_cold
     - all but the comparator noise
     - 1
     - -0.003
     - 0.287
     - 0.915
     - 1.189
     - 3.63
   * - ff_cold
     - quantisation and noise
     - 4
     - 0.027
     - 0.225
     - 0.683
     - 0.936
     - 0.47
   * - ff_cold
     - quantisation and noise
     - 1
     - -0.006
     - 0.359
     - 1.164
     - 1.720
     - 9.58
