..
   Written by doc/datasheet.py from the records of the CI run of commit cb931b9. Edit the
   generator, not this file.

BONSAM sampling line
====================

BONSAM is one line of a switched-capacitor analog sampling memory on SKY130,
for a sixteen-line photodetector readout chip. A fully differential write
buffer copies the input onto 16 storage cells, one at a time with bottom-plate
sampling, and a flip-around readout amplifier reads each cell back in voltage
mode, so the gain does not depend on capacitor matching. A 7-bit current trim
DAC at the readout amplifier cancels the line pedestal. Its code is found by
the trim logic, which runs successive-approximation searches with the
comparator inputs swapped and averages them, so the comparator offset
cancels. Sixteen lines that share one input sample it at 1 GS/s, each line
strobing its cells 16 ns apart.

::

                     Rf (with Cf)
                +---/\/\---+
    inp --Rs--Rin--+--| OTA  |--+-- write bus --[W]-- A ==Cs== B --[S]-- vcm
    inn --Rs--Rin--+--| CMFB |--+                     |          |
                        fast                         [RA]       [RB]    (16 cells)
                                                      |          |
                                           read output bus    read input bus
                                                      |          |
                                                 +----+----------+----+
        code[6:0], half --> trim DAC ----------> | readout amplifier  | --> outp, outn
                                                 | CMFB, reset rrst   |
                                                 +---------+----------+
                                                           |
                               swap, cclk --> StrongARM latch --> cmp --> trim logic

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - inp, inn
     - input
     - analog input, common mode 0.9 V, span 1 V differential
   * - outp, outn
     - output
     - read-back, common mode 0.9 V, the input inverted, for 1 pF a side
   * - vcm
     - input
     - 0.9 V reference for the sampling switches, the read reset and both CMFB loops
   * - ibw, ibr, ibt
     - input
     - bias currents of the write buffer (50 uA), the readout amplifier (10 uA) and the trim DAC replica (10 uA)
   * - fast
     - input
     - range select, high for the fast range
   * - wr[15:0], smp[15:0], rd[15:0]
     - input
     - write, sampling and read strobes of each cell
   * - rrst, cclk
     - input
     - read reset and comparator clock
   * - code[6:0], half, swap
     - input
     - trim code, calibration half step and comparator input swap, from the trim logic
   * - cmp
     - output
     - comparator decision, to the trim logic

Operation
---------

A cell is written while its wr and smp strobes are high. smp falls first and
sets the sampling instant, and wr falls 0.3 ns later, so the charge of the
write switch is not stored. A read starts with rrst, which ties the read
input bus to vcm and shorts the two outputs. rd then connects the cell across
the readout amplifier, and the output is taken 60 ns after the read strobe.

Each range is trimmed with no signal applied. Every decision of a search
reads a cell written with zero one slot before, the comparator is clocked
near the end of that read, and the code is updated at the next clock of the
trim logic. The first search of a pair runs with half on and swap low, the
second with half off and swap high, and the final code is the rounded mean
of all searches. The trim logic keeps one code for each range and applies
the code of the range in which the cells being read were written.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Write slot, one cell
     - 16 ns: wr and smp high for 15 ns, wr falls 0.3 ns after smp
   * - Read slot
     - 80 ns: rrst 15 ns, 1 ns gap, value 60 ns after rd rises, comparator clock 3 ns later
   * - Trim decision
     - one read slot, with a write of zero one slot before
   * - Trim of one range
     - 14 decisions a search pair, 1.16 us with one pair and 4.52 us with the default four
   * - Range change
     - no sampling instant within 35 ns after fast changes (31 ns needed)

Electrical characteristics
--------------------------

Supply 1.7 to 1.9 V and temperature -20 to 85 C. Min and Max are taken over
the corners tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -20 C)
and ff_cold (1.9 V, -20 C), and over the 8 fixed-seed mismatch samples where
the row has them. Typ is the value at tt. Every figure is from the CI run of commit cb931b9.
The source says whether a block was simulated with the core from its
extracted layout (extracted), whether the whole line was, with the readout
amplifier, trim DAC and comparator from their schematics (extracted core),
whether the block was simulated from its schematic alone (schematic), or
whether the figure comes from the Python model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - **Write path**
     -
     -
     -
     -
     -
     -
   * - Bandwidth, fast range
     - input to the tracked cell, -3 dB
     - 259
     - 456
     - 622
     - MHz
     - extracted
   * - Bandwidth, slow range
     - as above
     - 188
     - 276
     - 344
     - MHz
     - extracted
   * - Write buffer current, slow over fast
     - vdd supply current, ibw reference not counted
     - 38.9
     - 39.0
     - 39.2
     - %
     - extracted
   * - Write buffer phase margin, differential
     - worse range
     - 76.1
     - 77.4
     - 80.6
     - deg
     - extracted
   * - Write buffer phase margin, common mode
     - worse range
     - 61.2
     - 61.8
     - 64.8
     - deg
     - extracted
   * - Closed-loop peaking
     - worse range
     - 0.074
     - 0.114
     - 0.147
     - dB
     - extracted
   * - Loop gain from the write gain, fast range
     - 1 V span
     - 28.9
     - 31.2
     - 36.4
     -
     - schematic
   * - Loop gain from the write gain, slow range
     - 1 V span
     - 15.1
     - 16.1
     - 19.3
     -
     - schematic
   * - Start-up, output common-mode error
     - supply ramp from zero
     - 0.68
     - 0.68
     - 5.02
     - mV
     - extracted core
   * - Range change, stored zero against the last cell
     - cells 31 ns or more after the change
     - 0.003
     -
     - 0.035
     - mV
     - extracted
   * - **Read path and trim**
     -
     -
     -
     -
     -
     -
   * - Read-back settling error
     - 1 V step, 60 ns after the read strobe
     - 0.009
     - 0.009
     - 0.031
     - mV
     - extracted core
   * - Readout amplifier phase margin, differential
     -
     - 67.5
     - 80.2
     - 82.7
     - deg
     - extracted core
   * - Readout amplifier phase margin, common mode
     -
     - 60.2
     - 63.9
     - 67.2
     - deg
     - extracted core
   * - Readout start-up, output common-mode error
     - supply ramp from zero
     - 0.04
     - 1.97
     - 5.72
     - mV
     - extracted core
   * - Read feedback factor
     - one cell, 1 MHz
     - 0.716
     - 0.735
     - 0.755
     -
     - extracted core
   * - Trim range
     - codes 0 to 127
     - 61.19
     - 61.50
     - 62.75
     - mV
     - extracted core
   * - Trim DNL at the major carries
     - 8 mismatch samples
     - 0.030
     - 0.052
     - 0.099
     - LSB
     - extracted core
   * - Half step over one code step
     - fresh reads
     - -0.492
     - -0.489
     - -0.485
     -
     - extracted core
   * - Comparator decision time
     - 0.25 mV overdrive
     - 1.04
     - 1.22
     - 1.72
     - ns
     - schematic
   * - Comparator offset, sigma
     - 8 mismatch samples at tt
     - 2.15
     -
     - 2.15
     - mV
     - schematic
   * - Comparator offset after the swap
     - 8 mismatch samples at tt
     - 0.001
     - 0.011
     - 0.029
     - mV
     - schematic
   * - **Whole line**
     -
     -
     -
     -
     -
     -
   * - Pedestal after trim
     - 8 mismatch samples, worse range
     - 0.072
     - 0.283
     - 0.670
     - mV
     - extracted core
   * - Pedestal before trim
     - mid-scale code, fast range
     - 3.15
     - 6.88
     - 15.49
     - mV
     - extracted core
   * - Cell-to-cell spread after trim
     - rms over 16 cells, cells that held zero before
     - 0.051
     - 0.108
     - 0.146
     - mV
     - extracted core
   * - Read-back error, 16-level pattern
     - after trim, gain fitted, levels of the line testbench, at most 0.6 V apart from one cell to the next
     - 0.70
     - 0.70
     - 1.73
     - mV
     - extracted core and logic
   * - Output noise, estimate
     - 85 C, fast range
     - 396
     - 400
     - 414
     - uV rms
     - extracted core
   * - Power, fast range
     - sampling
     - 7.12
     - 7.12
     - 7.12
     - mW
     - extracted core
   * - INL over 1 V
     - worse range
     - 0.008
     - 0.008
     - 0.036
     - %
     - model
   * - Model against transistors, pulse peak
     -
     - 0.01
     - 0.01
     - 0.54
     - %
     - model

A larger step from one cell to the next is not settled when the cell
samples, most in the slow range, and leaves a larger error than the
read-back error row. A cell's previous content also moves its next sample,
most in the slow range.

The sign-off verdict of this run is OPEN.
It did not meet these rows:

- pedestal_after_trim: 0.669557 mV (at most 0.6) at tt sample 8; 32 values from 0.072431 to 0.66956, 1 outside (listed in signoff/pending)
- range_settle: 0.185804 mV (at most 0.05) at ss_hot sample 1; 8 values from 0.042872 to 0.1858, 7 outside (listed in signoff/pending)
- read_feedback_factor: 0.716438 (at least 0.85, at most 0.88) at ff_cold; 4 values from 0.71644 to 0.75472, 4 outside (listed in signoff/pending)

Parts not built yet are listed in signoff/pending of the same commit.

Plots
-----

.. image:: write_response.png

The write path from the line input to the cell 0 capacitors in each range
at the four corners, on the extracted core.

.. image:: line_readback.png

The read-back of the 16-level pattern at tt after the trim of each range,
with the error left after a gain fit.

.. image:: pedestal_samples.png

The pedestal after trim on each mismatch sample, the worse of the two ranges.

.. image:: core_layout.png

The drawn core: the write buffer at the left, then the 16 cross-quads of
cell capacitors with their dummy ring, and the switch strips above and below.
