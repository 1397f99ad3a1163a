Design review
=============

The plan was read against the specification by reviewers who had no part in
it. They worked concrete cases by hand and reported only faults with a failing
case. Each finding below keeps its label, and the last column names the run
or test that must show the fix. The bench names are those of the sign-off
configuration signoff/bonsam.toml.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The rounded mean of two floor searches, ``(c0 + c1 + 1) >> 1``, can
       land almost 1 LSB from the true zero. A zero at code 63.95 with a
       0.02 LSB comparator offset gives c0 = c1 = 63, a 0.48 mV residual.
     - serious
     - A half-weight DAC unit is switched on for the first search only, so
       the two floors bracket the zero and the rounded mean stays within
       0.75 LSB.
     - Trim arithmetic test (zeros 0.05 to 0.95 LSB, offsets 0, 0.4 and
       5 LSB of either sign). The pedestal bench prints c0, c1 and the code.
   * - DR2
     - With fixed bench currents the DAC range I/(beta gm) grows by 25 to 37 %
       from ff_cold to ss_hot, so an LSB of 0.59 to 0.65 mV fails the
       pedestal limit at ss_hot.
     - serious
     - The DAC unit current comes from a replica of the readout input pair,
       so the range follows gm. The target is 60 to 64 mV at every corner.
     - trim_dac at all four corners, pedestal at ss_hot.
   * - DR3
     - A search on one held read, after a reset that stores offset, sees the
       DAC differently from a normal read, and about half of a 4 mV pedestal
       survives the trim.
     - serious
     - The read reset ties the read input buses to vcm and stores nothing,
       and every decision is taken on a fresh read, the same sequence as a
       normal read.
     - trim_dac prints one code step on a held and on a fresh read.
   * - DR4
     - Switching the write buffer legs moves its offset by about 4.6 mV at the
       output, so one code for both ranges leaves the slow range far from zero.
     - serious
     - The trim logic keeps one code per range and searches each range on its
       own.
     - The pedestal bench trims and reads both ranges and prints the code of
       each.
   * - DR5
     - The write path budget had left out S in series with W and the idle
       cells' switches on the bus, which brings ss_hot below 150 MHz.
     - serious
     - W plus S are sized together, the bus load counts every idle switch,
       and the write benches hold the whole array.
     - write_ac with the array at every corner, later on the extracted core.
   * - DR6
     - The loop gain of the inverting buffer is at most gm(Rin + Rs), 15 fast
       and 7 slow in the first plan, and the feedback resistors load the
       output so that the slow pair steers 67 % of its tail (0.75 % INL).
     - serious
     - Rin = Rf = 4.5 kOhm, later 5.4 kOhm for the crossed corners, gm near
       7 mS fast and 3.5 mS slow, and at most 40 % of the tail steered in
       either range.
     - write_stb prints the loop gain and the steering in both ranges.
   * - DR7
     - The flip-around feedback factor is about 0.86, not 0.5, so an amplifier
       compensated for 0.5 has 51 deg of margin.
     - minor
     - The readout amplifier is compensated for 0.85 to 0.88. On the drawn
       core the factor is 0.716 to 0.755, and the margins still hold.
     - read_stb with the array at every corner; read_feedback measures the
       factor on the extracted core.
   * - DR8
     - The search trims cell 0 while the row judges the mean of 16 cells, and
       a transmission gate for S spreads the cells by 0.35 mV.
     - serious
     - S is a plain NMOS lvt switch with a half-size dummy. The trim reads
       rotate through all 16 cells, so the search sees the line mean.
     - The pedestal bench prints the spread and cell 0 against the mean.
   * - DR9
     - The whole-line runs approach 240 CPU minutes, 30 minutes on 8 cores
       with no slack.
     - minor
     - The CPU time of every bench is recorded at its first typical run, and
       read slots are 82 ns.
     - doc/cpu_time.rst.
   * - DR10
     - If the line itself sampled at 1 GS/s, track windows would overlap and
       up to 15 cells would load the bus.
     - noted
     - None. The line follows the matrix of the SAM chip paper (section II.C):
       sixteen lines share the input, the cells of one line are strobed at
       62.5 MHz, and the matrix rate is 1 GS/s.
     - The README states both rates.

Second review
-------------

A second reading of the plan, with no simulation, found five more cases.
Each was then checked with the shortest run that could show it, and all five
held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Zero written once and read by every decision freezes one write noise
       sample (about 0.46 mV rms) into the trim. Both searches see the same
       sample, so about a fifth of calibrations miss 0.6 mV on this term
       alone, and noiseless transients never show it.
     - serious
     - Every decision reads a cell written with zero just before, the reads
       rotate through all 16 cells, and the logic sums REPEATS search pairs
       with one rounding at the end. The model gives 0.46 mV rms residual for
       a frozen sample at any REPEATS, and 0.22 mV rms for fresh samples
       with REPEATS = 4.
     - tests/test_trim_model.py. The noise term joins the pedestal budget in
       the model of the whole line.
   * - R2
     - During a read the input bus charges to the amplifier's input voltage
       and the next reset discards that charge, so every read of cell 0
       shifts the next one by about 0.2 of the residual, and a search far
       from mid-scale ends off by several LSB.
     - serious
     - Cell 0 and every other cell used by the trim is written again before
       each decision.
     - readback prints the shift of a second read of one cell
       (reread_shift_mv) and holds the pedestal after a trim of a 15 mV input
       offset (row trim_off_centre).
   * - R3
     - With the half step in the direction of an increasing code the averaged
       code can miss by 1.2 LSB (zero 10.2, comparator offset 0.75 LSB).
     - serious
     - The half step lowers outp - outn by half an LSB, against an
       increasing code, and is used only during calibration.
     - Trim arithmetic testbench (tb/trim_arith_tb.sv) and model test;
       trim_dac holds the half step at -0.4 to -0.6 of a code step (row
       trim_half_step).
   * - R4
     - Between reads the readout amplifier has no feedback, so its offset
       rails the outputs and the next read starts from saturation.
     - serious
     - rrst also shorts the two outputs, so every read starts balanced.
     - readback reads a cell after 1 us in reset, with a trimmed 15 mV offset,
       and the settling row takes the worse of that read and the 1 V step.
   * - R5
     - Cells written in the fast range and read after fast dropped would get
       the slow-range code, off by the difference of the two codes.
     - serious
     - The logic registers fast at the end of each write and applies the code
       of that range.
     - readback writes four cells fast and reads them slow (row
       range_switch); the logic bench checks the range register.

Review of the first cut and the core layout plan
------------------------------------------------

After the first cut, a reviewer with no part in it read the revised plan and the
first-cut netlists, worked cases by hand and checked each against a run where one
could show it. The figures in the last column come from the sign-off run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Label
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR11
     - A range change re-ratioed the write buffer's reference mirror, and vbp
       settled with a time constant of 10 to 20 ns, while cell 0 was sampled
       15 to 18 ns after fast changed. The first cells after each change
       carried a decaying error (2.67 mV on cell 0 after the change to fast),
       the whole 0.67 mV rms cell spread of the first cut.
     - serious
     - The reference and every mirror ratio stay fixed, and fast adds whole
       legs through switches at their drains. On the extracted core the first
       cell, 15 ns after a change, can still be 0.35 mV off (ss_hot sample
       4), and every cell from 31 ns on is within 0.034 mV, so the sequence
       samples no cell within 35 ns of a change of range.
     - range_settle (rows range_settle, listed as unmet, and
       range_settle_held); the pedestal bench prints cell 0 against the line
       mean in both ranges.
   * - DR12
     - Each DAC bit carries the aggregate mismatch of its units, so the
       63/64 carry step had a 0.11 LSB sigma and the range fell to 58.3 mV on
       one sample.
     - serious
     - Each unit source is a stack of four long devices, the replica and its
       mirrors are 20 um long, and the range is centred for the drawn read
       buses. The readout amplifier's source units are 24 um wide so that its
       tail follows the replica.
     - trim_dac prints the DNL at 31/32, 63/64 and 95/96 (row trim_dnl) and
       the range on 8 samples (rows trim_range_samples, trim_range_top);
       readback trims an offset that puts the zero just above the 95/96 carry
       (row trim_off_centre).
   * - DR13
     - The slow range's folding branch carried about the full-scale sink, and
       the slow gain compressed by up to 0.88 % at the ends of the span. The
       printed return ratio did not explain the gain error.
     - serious
     - The output is a current source, so with the pair off the input still
       reaches it through Rin and Rf, and the gain error is about 2/(1 + T).
       The loop gain is now held on the value that the write gain implies,
       the branch carries at least 2.35 times the sink, and the legs switch
       as in DR11.
     - write_dc (rows write_branch_ratio, write_loop_gain_fast,
       write_loop_gain_slow); the line bench writes the full span in both
       ranges (row function).
   * - DR14
     - The pedestal bench alone took 279 CPU minutes, and a drawn buffer
       extracted finger by finger would have added about 400 devices to every
       line transient.
     - serious
     - The line transients restore the truncation tolerance that xspice
       devices lower and run with a 4 ns step limit, reads take 80 ns, the
       comparator is clocked on trim decisions only, the pedestal before the
       trim is fitted to the calibration's decision reads, and the core is
       simulated from its own extracted netlist with the fingers of each
       device merged.
     - doc/cpu_time.rst, from the CI run.
   * - DR15
     - Rin and Rf at 1 um width cannot be drawn by the kit's generator, and
       the plan's capacitor rows did not give P and N of a cell one centroid.
     - minor
     - Rin and Rf are 1.41 um by 22.02 um, and each cell's capacitors are
       split into a cross-quad of four units.
     - LVS of bonsam_core (signoff/core.toml); write_ac and noise at every
       corner.
   * - DR16
     - Three datasheet rows left open their pattern step, the cells' previous
       content and which supply current they count.
     - minor
     - The rows name these conditions.
     - The datasheet and README tables.
