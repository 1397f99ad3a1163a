Storage cell switches
=====================

A cell is written through W, a transmission gate of nfet_01v8_lvt (L 0.15 um,
body at vcm) and pfet_01v8_lvt (L 0.35 um), onto the bottom plates A of its
capacitors, while S, an nfet_01v8_lvt of L 0.15 um with its body at vcm, holds
the top plates B at vcm. S opens first and sets the sampling instant, and a
dummy of half its width, with both ends on B, turns on after it. The line
architecture gives the cell two first-cut budgets (Blocks table): W plus S at
most 300 Ohm at ss_cold, and a charge spread of S of at most 70 uV rms
differential, cell to cell, from mismatch. The product cell (S 10 um, dummy
5 um, W 20 um NMOS and 20 um PMOS) misses both. This page records a study of
the switch sizes against the two budgets. It changes neither the product cell
nor the layout.

Testbenches
-----------

``make cell-sizes`` runs benches/cell_sizes.py at ss_cold, outside CI.
``CELL_CORNER`` selects another corner of signoff/bonsam.limits.toml. The
decks run in plain ngspice on the kit's model files under ``$PDK_ROOT``,
included as the sign-off header includes them, and each run has its folder
in build/cellsizes. A sizing is a copy of the built bonsam_cell netlist with
new widths for W, S and the dummy. The drivers of W and of S scale with the
switch that they drive, so that the gate edges stay those of the product.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Holds
     - Figures
   * - benches/cell_switches.sp
     - one cell, no mismatch
     - resistance of W at bus levels of 0.65 V to 1.15 V in 25 mV steps and
       of S at vcm, each with 1 mV across it (DC), and the cell capacitance
       Cs and the load of an idle cell on each bus (AC at 10 MHz)
   * - benches/cell_charge.sp
     - eight cells with mismatch, run with seeds 1 to 8
     - the change of the read value that the charge held on B causes
   * - benches/cell_write_path.sp
     - the write buffer (schematic), 16 cells of the sizing and the drawn
       bus wiring
     - closed-loop output resistance of the buffer at 1 MHz, and the
       bandwidth from the input to the capacitors of cell 0 in each range

Each sample cell of cell_charge.sp has a bus of its own, driven from the zero
input through the closed-loop output resistance of the write buffer (135 Ohm a
side at ss_cold in the fast range, from cell_write_path.sp) and loaded with the
wiring of the drawn bus and with 15 idle cells of the same sizing. The wiring
is taken from the extracted core: 132 fF a bus to the supplies and read buses,
34 fF between the buses and 6.6 fF across each W of 20 um. The strobes have the
150 ps edges and the 200 Ohm drivers of the line. smp falls at 0.5 ns and wr
0.3 ns later.

The read forces B to vcm, so the read value moves by the charge that B has
gained since before the edge, over Cs. B keeps that charge once S is off,
whatever A does. wr therefore closes W again at 1.8 ns and the bus drives A
back to its level, and the charge over Cs is then g dVB - dVA, where g = 1 +
CB/Cs is the ratio of the steps of A and B as W closes on the held B (1.04 to
1.13 here). The spread is the rms about the mean of the differential figure
over 64 cells. The kit varies only the threshold of each device, by
5.456 mV um / sqrt(WL) for nfet_01v8_lvt. The decks record the threshold
shift of S and of the dummy in every sample, and a least-squares fit gives the
change of the read value per mV of P against N shift of each. With the kit's
own sigma this gives the share of each device and an expected spread free of
the sampling error of 64 cells. With a 10 ps step, the eight cells of seed 1
of the product at ss_cold came within 0.3 uV of a run at reltol 1e-5.

Results
-------

All figures are schematic, from ``make cell-sizes`` on commit 2e5e38c at
ss_cold. The first row is the product. W is given as NMOS and PMOS width. The
cell pole is that of W at its worst level and S in series with Cs (566 fF at
ss_cold). The bus load counts the wiring and 15 idle cells. The bandwidths are
those of cell_write_path.sp, with the buffer as a schematic. For the product
it gives 272 MHz fast and 198 MHz slow at ss_hot, where the extracted core
gives 261 MHz and 192 MHz (write_ac, sign-off run of commit ebcb824).

.. list-table:: On-resistance and write path
   :header-rows: 1

   * - Sizing
     - S, dummy, W (um)
     - W at vcm (Ohm)
     - W worst (Ohm)
     - S (Ohm)
     - W plus S (Ohm)
     - Cell pole (MHz)
     - Bus load (fF)
     - Fast, ss_cold (MHz)
     - Fast, ss_hot (MHz)
     - Slow, ss_hot (MHz)
   * - product
     - 10, 5, 20 and 20
     - 195
     - 526 at 1.05 V
     - 477
     - 1003
     - 280
     - 625
     - 302
     - 272
     - 198
   * - attempt1
     - 20, 10, 40 and 40
     - 97
     - 262 at 1.05 V
     - 235
     - 497
     - 566
     - 1118
     - 360
     - 307
     - 176
   * - attempt2
     - 30, 15, 40 and 100
     - 78
     - 116 at 1.025 V
     - 156
     - 272
     - 1033
     - 1813
     - 300
     - 249
     - 132
   * - attempt3
     - 30, none, 40 and 100
     - 78
     - 116 at 1.025 V
     - 156
     - 272
     - 1033
     - 1813
     - 302
     - 251
     - 133

.. list-table:: Charge held on B, 64 mismatch samples
   :header-rows: 1

   * - Sizing
     - Spread (uV rms)
     - Mean (uV)
     - Expected (uV rms)
     - S share (uV)
     - Dummy share (uV)
     - Rest (uV)
     - S (uV per mV)
     - Dummy (uV per mV)
     - Common mode on B (mV)
   * - product
     - 78.7
     - -2.1
     - 74.1
     - 37.5
     - 63.9
     - 1.1
     - -5.96
     - 7.17
     - -0.28
   * - attempt1
     - 111.9
     - -3.2
     - 105.8
     - 51.5
     - 92.5
     - 0.8
     - -11.56
     - 14.68
     - -0.22
   * - attempt2
     - 136.5
     - -3.9
     - 129.3
     - 61.9
     - 113.5
     - 1.1
     - -17.02
     - 22.06
     - -0.38
   * - attempt3
     - 57.8
     - -4.3
     - 59.0
     - 57.7
     -
     - 12.0
     - -15.87
     -
     - -29.9

The worst level of W lies inside the swing, where the NMOS is nearly off and
the PMOS not yet fully on. At 1.15 V the product W has 460 Ohm. Attempt 2
widens the PMOS more than the NMOS for this reason.

The product and attempt 3 were also run at tt with the same script
(``python3 benches/cell_sizes.py --corner tt`` with each sizing, commit
2e5e38c). The product has W 306 Ohm at its worst (1.15 V) and S 233 Ohm, and
a spread of 88.0 uV (85.1 uV expected, of which the dummy gives 78.5 uV).
Attempt 3 has 72 Ohm and 77 Ohm, a spread of 42.7 uV (43.5 uV expected), and
-39.5 mV of common mode on B. Its fast-range bandwidth at tt is 320 MHz against
483 MHz for the product.

Analysis
--------

The resistance of S is R = r L / W, with r = 31.8 kOhm per square at ss_cold
(vcm source, body at vcm, 1.7 V gate). A threshold shift dV of a device moves
the charge on B by q W L dV, where q is the part of the channel charge per
unit area and volt that B gives or keeps. The fits give q = 2.0 to 2.2 fF/um2
per volt for S, which leaves only part of its channel charge on B at this edge
and source, and q = 5.4 to 5.5 fF/um2 per volt for the dummy, whose whole
channel forms from B. With a threshold sigma of A / sqrt(WL) on each device,
the spread is::

    sigma^2 = 2 A^2 L (qS^2 WS + qD^2 WD) / Cs^2

so that, for a dummy of half the width of S::

    R sigma^2 = 2 r A^2 L^2 (qS^2 + qD^2 / 2) / Cs^2

which does not depend on the width of S. It is 2.62e6 Ohm uV^2 from the
expected spreads of the product and attempts 1 and 2 (2.62e6, 2.63e6 and
2.61e6), and 2.91e6 to 2.95e6 from the measured ones. At 70 uV, S alone then
needs at least 535 Ohm (603 Ohm from the measured spreads), so W plus S cannot
reach 300 Ohm at any width of S and of W. The constant falls only with L,
which is at the kit's minimum for S, with a stronger gate drive or a larger
Cs, neither of which is a sizing of the switches. With the half-size dummy the
two budgets are therefore out of reach together.

The dummy carries most of the spread: its q is 2.4 times that of S, and at
half the area its share is 1.7 times that of S. Without it, the constant is
2 r A^2 L^2 qS^2 / Cs^2, 5.4e5 Ohm uV^2 in attempt 3, and S needs only
111 Ohm at 70 uV, which leaves 189 Ohm for W at ss_cold.

Attempt 3 meets both budgets
----------------------------

S at 30 um without the dummy, and W of 40 um NMOS and 100 um PMOS, give
272 Ohm for W plus S at ss_cold and a spread of 57.8 uV (59.0 uV expected).
The study stops at this sizing, and the product is unchanged. Before it could
be taken into the product, these costs need their own runs:

- The dummy cancels the gate feedthrough of S. Without it each B plate holds
  -30 mV of common mode at ss_cold and -39 mV at tt at the read. The
  differential part of this charge depends on how well P and N match in
  overlap capacitance and width, which the kit's mismatch models do not vary,
  so the spread above does not contain it. A P against N mismatch of 0.2 % of
  this charge would add about 60 uV. The rest term of 12 uV is not
  explained by the thresholds of S. It is likely this feedthrough made
  differential by the mismatch of W, which was not checked.
- The bus load rises from 625 fF to 1813 fF a side. At ss_hot the fast range
  falls from 272 MHz to 251 MHz and the slow range from 198 MHz to 133 MHz
  (schematic buffer). Scaled by the same ratios, the extracted 261 MHz and
  192 MHz would become about 241 MHz and 129 MHz, against 150 MHz and 60 MHz
  in the specification. This is an estimate, as the sizing is not drawn.
- The switch strips grow from 40 um to 140 um of W width and from 15 um to
  30 um of S and dummy width a side.

Not run with any attempt: write_stb, range_settle, readback, trim_dac,
pedestal, line or any other bench of the line, the corners other than ss_cold
(and tt for the product and attempt 3), and a drawn or extracted cell.

Attempt 4: the product without the dummy
----------------------------------------

``make cell-sizes`` now holds attempt 4, the product's widths without the
dummy (S 10 um, W 20 um and 20 um), made like attempt 3 by dropping the
dummy's lines from the cell netlist. At ss_cold it gives the product's
resistances and bandwidths, a spread of 35.5 uV (36.2 uV expected, 35.9 uV of
it from S) and -9.9 mV of common mode on B; at tt 31.7 uV and -13.2 mV
(schematic; the same sizing run by ``benches/cell_sizes.py`` at ss_cold and at
tt on the product netlist of commit 24edf25, before it was named attempt 4).
It meets the spread budget at the product's load.

It was drawn and run in the line as commit 4dcd3fb: the dummies and the
inverters that switch them taken out of the schematic and of the drawn core
(core DRC, LVS and extraction passed). The line benches showed three costs,
and the dummy was put back:

- The trim range fell by 3 %: 59.65 mV at tt and 60.89 mV at ff_cold against
  61.50 and 62.75 mV, and the eight tt samples spread over 58.80 to 60.68 mV,
  below the window of 60 to 64 mV (trim_dac, signoff sim at tt and ff_cold on
  commit 4dcd3fb, extracted core).
  The dummy is on while the cell holds, so its channel and overlaps load B
  during a read; without it the read input node carries less capacitance,
  which raises the read feedback factor (not measured in this trial) and
  makes each DAC step smaller at the output. The reference count of the DAC
  would have to fall from 159 to about 156 units to centre the range again;
  that was tried only by hand (failure note Trim DAC carry steps and range
  under mismatch).
- The kit draws mismatch in the order of the devices, so four devices fewer a
  cell give every later device of the line another draw. With these draws the
  carry DNL reached 0.106 LSB at ff_cold sample 1, over the 0.1 LSB of row
  trim_dnl (0.0977 LSB at tt sample 1); the drawn product reaches 0.0988 LSB
  at worst with its own draws (CI run of commit 583e458, extracted core). The
  DAC's carry DNL has no margin to a new set of draws (failure note Trim DAC
  carry steps and range under mismatch).
- The trim decisions read 0.087 mV above the reads after the trim at the same
  code, against 0.040 mV with the dummy (pedestal, the same signoff sim runs
  and the CI run of commit 583e458, extracted core; failure note A read
  depends on what the other cells last held).

In the line the spread after the trim was 0.055 to 0.112 mV rms over the four
corners, against 0.052 to 0.146 mV with the dummy (CI run of commit 583e458),
and the pedestal after the trim at most 0.474 mV over the 32 samples (pedestal, signoff sim at each
corner on commit 4dcd3fb before its wiring capacitors were written in a fixed
order, extracted core).

CPU time
--------

Every ngspice run uses one thread, and the charge runs go two at a time. The
table gives the user CPU seconds of the ngspice runs that made the figures:
``make cell-sizes`` with its four sizings at ss_cold, and the product and
attempt 3 at tt. ``make cell-sizes`` took 201 s of user time in all
(/usr/bin/time).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Runs
     - Seconds in all
     - Longest run (s)
   * - cell_switches.sp
     - ss_cold
     - 4
     - 3.1
     - 0.9
   * - cell_switches.sp
     - tt
     - 2
     - 1.5
     - 0.8
   * - cell_charge.sp
     - ss_cold
     - 32
     - 109.0
     - 4.0
   * - cell_charge.sp
     - tt
     - 16
     - 53.9
     - 4.1
   * - cell_write_path.sp
     - ss_cold
     - 4
     - 44.7
     - 12.1
   * - cell_write_path.sp
     - tt
     - 2
     - 19.4
     - 11.6
   * - cell_write_path.sp
     - ss_hot
     - 6
     - 62.5
     - 12.7

A sizing costs about 50 s at one corner, 27 s of it in the eight charge runs.
Most of each charge run goes into expanding the kit's subcircuits, which grows
faster than the count of cells. In a trial of the product cell at ss_cold, 32
cells in one run took 30 s against 3.9 s for eight, so the 64 samples run as
eight runs of eight cells.
