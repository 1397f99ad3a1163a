Read feedback factor
====================

In a read the readout amplifier holds the capacitors of one cell in its
feedback, plates A on the output through RA and plates B on the input through
RB. The amplifier input also carries the read input bus, the read switches of
all 16 cells, the other parts on plates B of the cell that is read, and the
amplifier's own input pair and reset switch. The feedback factor is the share
of the output step that reaches the input, C/(C + Cp), where C is all the
capacitance between the input and the output and Cp is all the capacitance
from the input to nodes that stay still. The line architecture (section
Blocks) budgets 0.85 to 0.88 with one cell. The trim range scales with
1/factor, because the DAC sets an input offset and the read shows it at the
output divided by the factor.

Measurement
-----------

The bench read_feedback (benches/read_feedback.py with the deck
benches/read_feedback.sp) holds the extracted core, the readout amplifier, the
trim DAC at code 64 and the 1 pF line load of each output, with cell 0 read
and the write buffer idle at vcm, as read_stb does. It moves every element on
rip and rin, and every element on plates B of cell 0, onto a net of its own
part, joined to the node by a 0 V source. Two AC runs of the closed read loop
at 1 MHz, one driven by a differential current into the outputs and one into
the inputs, give each part's differential current as jw (Cq vi + Co (vi -
vo)). Cq is the part's load on the input and Co its coupling to the output.
The factor is vi/vo of the first run. The bench checks that it equals the sum
of Co over the sum of Cq and Co within 0.0005, that every part is capacitive
and that the parts carry the injected current.

An earlier form of the deck drove a voltage in series with the amplifier
output, as read_stb does to break its loop. That lets the amplifier output
move apart from the feedback node, and the input pair then reads 27 fF in
place of 17 fF (failure note Series drive of the read feedback bench).

The bench is in signoff/bonsam.toml and runs in CI at the four corners, and
the project row read_feedback_factor holds its figure to the budget. A run
takes 8 to 11 CPU seconds of ngspice a corner (user time of the deck by
``/usr/bin/time`` at tt, ss_hot, ss_cold and ff_cold: 10.6, 9.4, 8.0 and
9.6 s, on a machine shared with other runs).

Figures are in fF a side, differential. A coupling between P and N counts
twice. Source: ``signoff sim`` of read_feedback on commit 24c295e, the design
before the attempts below, extracted core.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - read input bus (wiring)
     - 76.5
     - 76.5
     - 76.5
     - 76.5
   * - plates B of cell 0 (wiring)
     - 35.3
     - 35.3
     - 35.3
     - 35.3
   * - S and its dummy of cell 0
     - 28.5
     - 31.4
     - 30.2
     - 25.5
   * - RB of cell 0
     - 5.3
     - 5.5
     - 5.4
     - 5.0
   * - RB of the 15 idle cells
     - 24.3
     - 27.1
     - 26.1
     - 21.4
   * - readout input pair
     - 17.1
     - 16.8
     - 17.0
     - 17.5
   * - readout input reset switch
     - 0.8
     - 0.9
     - 0.9
     - 0.7
   * - Cp, in all
     - 187.8
     - 193.6
     - 191.4
     - 181.9
   * - C: cell 0 capacitors
     - 499.1
     - 565.8
     - 565.7
     - 436.6
   * - C: wiring from plates B to plates A
     - 22.8
     - 22.8
     - 22.8
     - 22.8
   * - C, in all
     - 522.0
     - 588.7
     - 588.6
     - 459.6
   * - feedback factor
     - 0.735
     - 0.753
     - 0.755
     - 0.716

The trim range's move over the MIM corner had implied about 164 fF of fixed
capacitance and a factor near 0.75 (Trim range over the MIM corner). The
measured Cp is 188 fF at tt, and C holds 23 fF of wiring that the capacitor
corner does not move.

Analysis
--------

Every part of Cp but the amplifier's 18 fF lies in the drawn core. The read
input bus is two 469 um lines of metal 3, 0.3 um wide and 2.4 um apart. Of its
62 fF a line, 21.6 fF goes to vcm, 14.7 fF to the other line (29.3 fF in the
differential mode), 12.5 fF to the plates B of the cells, 5.8 fF to vss
and 4.5 fF to the gate lines of RB. On plates B of cell 0 the wiring is 8.4 fF
to the substrate, 5.4 fF to vcm and 9.3 fF to the other plate B (18.5 fF in the
differential mode). S of 10 um adds its junction, and its dummy of 5 um, which
is on during the read, adds its channel and a shared diffusion of 6.4 um2. RB,
an nfet_01v8_lvt of 2 um by 0.15 um, adds its junction and gate overlap, 1.6
fF for each idle cell. The input pair (nfet_01v8_lvt, 8 um by 0.3 um) gives
15.6 fF of gate capacitance with its drain held, and the Miller effect through
the folding node adds the rest.

For a factor of 0.85 Cp may be at most 0.176 C: 92 fF at tt, 104 fF at ss_hot
and ss_cold and 81 fF at ff_cold. The core alone puts 170, 176, 174 and 164 fF
on the node, so even an amplifier without input capacitance gives at most
0.754, 0.770, 0.772 and 0.737. The budget is out of reach with this core. It
would need 70 to 83 fF less on the core's side of the node (for example a
shield between the P and N read lines, vcm routed away from them, narrower
read switches and no dummy channel on plates B), or cells of about twice the
capacitance, 1.03 to 1.10 pF a side, which double the load of the write
buffer (estimates, not simulated).

Were the factor 0.85 with the amplifier unchanged, the read path would change
as follows (estimates from the runs named):

.. list-table::
   :header-rows: 1

   * - Figure
     - Change at 0.85
   * - loop gain and crossover
     - up by 0.85 over the factor, 13 to 19 %, so gm could fall by as much for
       the same settling
   * - readback_settling
     - faster by the same ratio; the error at 60 ns is 0.013 to 0.031 mV now
       (readback on commit 91cb92b)
   * - read_dm_margin
     - 78.6, 71.6, 64.9 and 81.2 deg at tt, ss_hot, ss_cold and ff_cold,
       against 80.2, 73.8, 67.5 and 82.7 deg now: the phase of read_stb's loop
       gain (commit 91cb92b) where its magnitude is 1.03 to 1.49 dB below 0 dB
   * - read_cm_margin
     - unchanged, because the common-mode loop closes inside the amplifier
   * - noise, readout share
     - the amplifier's noise reaches the output divided by the factor, so at
       most 246 uV in place of 284 uV at tt (85 C), and a total of 374 uV in
       place of 400 uV
   * - trim range
     - down by the same ratio, to about 53 mV; re-centred with 134 to 141
       reference units in place of 159

Attempts
--------

Three changes to the readout amplifier were run, each with the DAC's
reference count re-centred. Each is a commit. The factor comes from
read_feedback, the margins from read_stb, the settling and trim rows from
readback and the range from trim_dac, all by ``signoff sim`` at the four
corners without mismatch, on the extracted core with the amplifier and DAC
from their schematics.

.. list-table::
   :header-rows: 1

   * - Design
     - Commit
     - Pair, W by L
     - Reference units
     - Pair Cq, tt
     - Factor, tt / ss_hot / ss_cold / ff_cold
   * - as built
     - 24c295e
     - 8 by 0.3 um
     - 159
     - 17.1 fF
     - 0.735 / 0.753 / 0.755 / 0.716
   * - attempt 1
     - da3b479
     - 4 by 0.3 um
     - 211
     - 8.5 fF
     - 0.745 / 0.761 / 0.763 / 0.727
   * - attempt 2
     - 7917a96
     - 4 by 0.15 um
     - 157
     - 5.3 fF
     - 0.748 / 0.764 / 0.766 / 0.730
   * - attempt 3
     - 534ddb9
     - 2 by 0.15 um, reset switches 0.42 um
     - 214
     - 2.6 fF
     - 0.751 / 0.767 / 0.770 / 0.734

Rows at the corner where each is worst (the DM crossover at tt shows gm):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - as built
     - attempt 1
     - attempt 2
     - attempt 3
   * - read_dm_margin
     - at least 60 deg
     - 67.5 (ss_cold)
     - 73.1 (ss_cold)
     - 68.9 (ss_cold)
     - 74.2 (ss_cold)
   * - DM crossover, tt
     -
     - 57.8 MHz
     - 43.6 MHz
     - 56.7 MHz
     - 42.3 MHz
   * - read_cm_margin
     - at least 45 deg
     - 60.2 (ff_cold)
     - 60.5 (ff_cold)
     - 60.0 (ff_cold)
     - 60.1 (ff_cold)
   * - readback_settling
     - at most 0.5 mV
     - 0.031 (ff_cold)
     - 0.028 (ff_cold)
     - 0.029 (ff_cold)
     - 0.028 (ss_hot)
   * - trim_off_centre
     - at most 0.6 mV
     - 0.593 (ss_hot)
     - 0.409 (ss_hot)
     - 0.394 (ff_cold)
     - 0.425 (ss_cold)
   * - range_switch
     - at most 0.6 mV
     - 0.191 (ss_hot)
     - 0.196 (ff_cold)
     - 0.351 (ff_cold)
     - 0.109 (ss_hot)
   * - trim_range, tt / ss_hot / ss_cold / ff_cold
     - at least 60 mV
     - 61.50 / 61.19 / 61.60 / 62.76
     - 61.54 / 61.55 / 62.32 / 62.18
     - 61.21 / 62.00 / 62.14 / 61.72
     - 60.75 / 61.85 / 63.43 / 61.14
   * - trim_half_step
     - -0.6 to -0.4
     - -0.485 (ss_hot)
     - -0.483 (ss_hot)
     - -0.484 (ss_hot)
     - -0.478 (ss_cold)
   * - trim_held_fresh
     - at most 2 %
     - 1.12 (ss_hot)
     - 0.95 (ss_hot)
     - 0.99 (ss_hot)
     - **2.94** (ss_cold)
   * - largest carry DNL
     - 
     - 0.0094 LSB
     - 0.0098 LSB
     - 0.0091 LSB
     - 0.0312 LSB

The as-built figures come from the same benches on commit 91cb92b.

Attempt 1 halves the width of the pair at the same current. Its gm falls by
about a quarter (0.61 against 0.81 mS in an operating point of the device at
57 uA), the crossover with it, and the DAC, whose replica keeps the density
of the old pair, needs 211 reference units. A replica at the density of the
new pair (16.65 um fingers, 159 units) tilted the range to 61.94 mV at ss_hot
and 65.31 mV at ff_cold, so the count alone re-centres it.

Attempt 2 keeps the width over length of the pair, and with it the current
density and gm (0.83 mS), at the shortest length. It holds every row, and on
trim_dac with its mismatch samples (``signoff sim signoff/bonsam.toml
trim_dac`` on commit 57f5ab5) the range is 60.49 mV at least (tt sample 6; 8
samples at tt span 60.49 to 61.85 mV and at ss_hot 61.33 to 62.53 mV), 62.47
mV at most at ff_cold (sample 4) and the largest carry DNL is 0.0983 LSB
(ff_cold sample 1). Its startup and noise rows hold at the four corners
(``signoff sim``, commit 57f5ab5): read_cm_err_mv 6.64 at ss_hot against 5.72
before, and total_uv 396.8 to 413.6 against 396.0 to 413.8 before (read_uv
285.0 against 284.4 at tt). The pair's area is a quarter of the old one, so
its offset sigma doubles; this adds to the pedestal before trim, which the
pedestal bench judges and which was not run here.

Attempt 3 takes a pair of 2 um by 0.15 um at the same current and the
narrowest input reset switches. It comes within 0.003 of the limit that the
core sets, but the tail sits at 0.11 V at ss_cold, the
amplifier's common-mode loop gain falls to 24.8 dB there, and the code step
of a held read differs from that of a fresh read by 2.94 %, so trim_held_fresh
is missed without mismatch.

At the crossed corners of Crossed corners (section Trim range) the attempts
widen the trim range's spread, because the smaller pair changes how the DAC
current follows gm over the transistor corners more than the lower Cp eases
the capacitor term (trim_dac and read_feedback by ``signoff sim`` of
crossed/crossed.toml, without mismatch):

.. list-table::
   :header-rows: 1

   * - Design
     - Commit
     - Factor, ss_hot_lowrc / ff_cold_highrc
     - Range, ss_hot_lowrc / ff_cold_highrc
   * - as built
     - 91cb92b
     - 0.704 / 0.764
     - 65.24 / 59.00 mV
   * - attempt 1
     - da3b479
     - 0.713 / 0.773
     - 65.41 / 58.63 mV
   * - attempt 2
     - 7917a96
     - 0.716 / 0.776
     - 65.90 / 58.23 mV

Result
------

No change to the readout amplifier reaches 0.85, because the drawn core alone
holds the factor to 0.737 to 0.772. Attempt 2 raises it by 0.011 to 0.014 at
every corner and keeps every read row, with trim_dac's mismatch samples too
(commit 57f5ab5). It is not in the product: the line, pedestal and model
benches were not run with it, its input pair has a quarter of the area and so
twice the offset sigma, and it moves the trim range at the crossed corners
further out (58.23 and 65.90 mV), for a gain of little more than 0.01 in the
factor. The schematics of the readout amplifier and the trim DAC are those of
commit 2a12c48. The row read_feedback_factor stays unmet with its three
attempts (out_of_reach in signoff/bonsam.toml, records in doc/attempts) and
is listed in signoff/pending.

Runs and limits
---------------

Run here, all by ``signoff sim`` with ``--out`` in a folder outside the
project: read_feedback, read_stb, readback and trim_dac at the four corners
for the design as built and for each attempt; trim_dac with its mismatch
samples and startup and noise at the four corners for attempt 2, and startup
and noise for the design as built; trim_dac and read_feedback at ss_hot_lowrc
and ff_cold_highrc for the design as built and attempts 1 and 2. The device
operating points of the input pair and the margins at 0.85 come from plain
ngspice runs of decks that these runs wrote, not kept.

Not run: the line, pedestal and model benches, so the pedestal before and
after trim, the cell spread, the line function rows, the INL and the model
agreement of attempt 2 are not known; trim_dac with mismatch for attempts 1
and 3; the whole CI.

The amplifier is simulated from its schematic, and no netlist holds the wire
from the end of the read input bus to its input. The drawn bus carries about
0.13 fF a micrometre, so each 10 um of such a wire adds about 1.3 fF a side
and lowers the factor by about 0.0014 (failure note Read input wire between
the core and the amplifier).
