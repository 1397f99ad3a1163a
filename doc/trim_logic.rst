Trim logic
==========

bonsam_trim (rtl/bonsam_trim.sv) sets the code of the trim DAC while no
signal is applied. A calibration runs REPEATS pairs of 7-bit
successive-approximation searches. The first search of a pair switches the
half-step DAC unit on, and the second swaps the comparator inputs, so the
comparator offset cancels in the sum of the two. The stored code is the
rounded mean of all the searches. REPEATS may be 1, 2, 4 or 8. The product
default is 4, and the transistor benches of the line use 1 to save
simulation time.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - Decision clock. The logic takes one comparator decision at each rising edge.
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low.
   * - start
     - input
     - 1
     - Starts a calibration at a rising edge while the logic is idle. It is ignored while busy.
   * - fast
     - input
     - 1
     - Bias range. It is taken at the start edge for the calibration, and by the range register at the end of each write.
   * - write
     - input
     - 1
     - High while a cell is written. Its falling edge loads fast into the range register.
   * - cmp
     - input
     - 1
     - Comparator output, high when the comparator finds its input above its threshold.
   * - code
     - output
     - 7
     - DAC code. It is the trial code while busy, and otherwise the stored code of the range in the range register.
   * - half
     - output
     - 1
     - Half-step unit on, in the first search of each pair.
   * - swap
     - output
     - 1
     - Comparator inputs swapped, in the second search of each pair.
   * - busy
     - output
     - 1
     - High from the start edge to the edge that takes the last decision.
   * - sat
     - output
     - 1
     - A search of the last calibration ended at code 0 or 127. It is cleared at the next start edge.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset value
     - Contents
   * - trial, mask
     - 7 each
     - 64, 64
     - Trial code and the bit under decision.
   * - search
     - 1 to 4
     - 0
     - Search number within the calibration. Bit 0 selects the swapped search.
   * - sum
     - 8 to 11
     - 0
     - Sum of the finished searches.
   * - range_fast
     - 1
     - 0
     - Range taken at the start edge.
   * - code_fast, code_slow
     - 7 each
     - 64, 64
     - Stored code of each range.
   * - read_fast
     - 1
     - 0
     - Range register, loaded from fast at the falling edge of write.

Sequence
--------

At the start edge the logic takes the range from fast, sets busy, clears sat
and shows the trial code 64 with half on. Each rising edge then takes one
decision. A high decision (cmp with swap 0, or cmp low with swap 1) means that
the output is above zero, so the trial bit is cleared, and the next lower bit
is set for the next trial. A search takes 7 edges and a calibration 14
REPEATS edges. At the last edge of each search the result is added to the
sum, sat is set if the result is 0 or 127, and the trial returns to 64 with
half and swap changed over. At the last edge of the calibration busy falls
and the rounded mean, (sum + REPEATS + REPEATS / 2) / (2 REPEATS) rounded
down, is stored for the range taken at start. The code of the other range is
kept. Each pair's sum sits half an LSB low, because the first search carries
the half step, and the added constant centres the rounding for any number of
pairs. Without noise every pair gives the same sum, so the code is that of
one pair (doc/failures/trim_rounding_bias.rst).

In the line each decision is a fresh read of a cell, with the comparator
clocked near the end of the read and the logic clocked one edge later. Cells
are written during the reads, so the range register follows fast, and the
code that a read applies is that of the range in which its cell was written.

Testbench
---------

tb/bonsam_trim_tb.sv drives the logic from a behavioural line that follows the
conventions of the trim model (model/trim.py). For a line zero x and a
comparator offset v, both in LSB of the DAC, a read at code c gives
y = D(c) - x - 0.5 half, and the comparator reports y > v with swap 0 and
-y > v with swap 1. The DAC level D(c) has a step of 1 + d LSB at each major
carry (31/32, 63/64 and 95/96) and unit steps elsewhere. Each range has its
own zero, and the comparator sees the zero of the range on fast. The
comparator decides 6 ns after each rising edge of a 10 ns clock, and its
output is unknown from 1 ns after the edge until then, so that a decision
taken at the wrong edge shows as an unknown code. The line writes a cell at
every decision, as the read sequence does.

Each calibration is checked against a plain scan of the line for the result
of each search, and every cycle is checked, as follows.

* busy, half, swap and sat at every decision, and the trial code 64 at the
  first decision of each search.
* busy, half and swap low after the last decision, sat as the scan gives it,
  and the code equal to the rounded mean of the scanned results.
* With neither search at 0 or 127, the residual D(code) - x strictly within
  0.75 + \|d\| LSB.

The residual bound follows from the model's arithmetic. On an ideal DAC the
two results of a pair add to more than 2x - 1.5 and less than 2x + 0.5, so
their rounded mean lies within 0.75 LSB of the zero. A carry step of d within
the span of the two searches widens that interval by 2\|d\| on one side, and
the level of the code moves by at most \|d\| from the code itself. The bound
holds for any number of pairs, because the rounded mean of several sums in
one interval lies between the rounded means of its extremes. The noiseless
line therefore gives the same code at 1 and at 4 pairs. Averaging of write
noise over the pairs is a matter for the model, not for this bench.

.. list-table::
   :header-rows: 1

   * - Group
     - Calibrations
     - Cases
   * - codes
     - 635
     - Every zero from 0.05 to 126.95 LSB at five fractions, with offsets of 0, 0.3, 4.7 and 13.2 LSB of either sign, in alternate ranges.
   * - carries
     - 930
     - Zeros 1.5 LSB either side of each major carry in 0.1 LSB steps, with a carry step of 0.1 LSB of either sign and five offsets.
   * - offsets
     - 40
     - Four zeros with offsets of 0.3 to 12.8 LSB of either sign (three comparator sigma).
   * - saturation
     - 14
     - Zeros beyond or near each end with sat set, the code at that end where both searches end there, and 13.2 LSB offsets that drive one search to an end.
   * - ranges
     - 2
     - One code for each range. The code follows fast while write is high, is held after write falls, and gives a residual within the bound for the range of the last write.
   * - range_change
     - 3
     - A slow calibration, two fast ones with a change of range between them, and the slow code kept.
   * - reset
     - 5
     - Reset while idle with sat set, and after 3, 14 REPEATS - 10, 14 REPEATS - 4 and 14 REPEATS - 1 decisions. Each reset is checked 1 ns after rst_n falls and after it rises, then a clean calibration follows and the other range reads code 64.

Every failed check adds one to the failure count, and the first 20 are
printed. The listed cases are printed with ``+cases``. tests/test_trim_bench.py
runs both repeat counts with that option and checks each listed code and sat
against model/trim.py, with the carry steps put into the model's zero. It
also checks the bound on a 0.025 LSB grid of the model alone, and that the
listed cases break it when the half step has the wrong sign.

Reset test
----------

tb/bonsam_trim_reset_tb.sv holds eight copies of the logic, at REPEATS 1, 2,
4 and 8 with two sets of inputs. In the first set start, fast, write and cmp
are always known. In the second they are unknown whenever rst_n is low, and
cmp stays unknown after the reset until the first calibration starts, because
the comparator has not been clocked before then. The logic is meant to
tolerate this, as every register is reset and cmp is read only while busy.
Every output bit of every copy is sampled 1 ns after each fall of rst_n and at
each falling clock edge from the first reset on, for 300 cycles after its
release and the cycles of a second reset. The cycles hold three calibrations,
and the second reset falls in the middle of the second calibration. Writes
start only after the first calibration, so that a range register left
unreset would show as an unknown code.

Command bench
-------------

The bench ``logic`` of signoff/bonsam.toml runs benches/logic.py, which
compiles both testbenches with ``iverilog -g2012`` under build/logic, runs the
bench at 4 and at 1 search pair and the reset test with vvp, and prints the
figures. A compiler message of any kind, a non-zero exit, an unread line of a
log, or a missing or repeated figure or group fails the command. It has no
corners, and rows logic_bench and logic_reset hold its figures at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Value
   * - failures
     - Failed checks at both repeat counts
     - 0
   * - failures_four_pairs, failures_one_pair
     - The same at each repeat count
     - 0, 0
   * - cases
     - Calibrations checked
     - 3258
   * - worst_residual_lsb
     - Largest residual of a calibration with no search at an end
     - 0.800 (carry step 0.1 LSB, bound 0.85)
   * - reset_unknowns
     - Unknown output bits in the reset test
     - 0

The values are from ``signoff sim signoff/bonsam.toml logic --corner tt``,
which took 6.6 to 7.6 s of user CPU time in two runs. Without a carry step the largest residual is
0.700 LSB (codes group). The planted fault trim_rounding_dropped leaves the
rounding term out of the mean. With it applied the bench counts 1117 failures
at each repeat count, the largest residual is 1.300 LSB and row logic_bench
fails.
