Dummy of the sampling switch
============================

S was given a dummy of half its width, switched on after it, for a
cell-to-cell spread of at most 70 uV rms (review finding DR8). The switch
sizing study shows that the dummy supplies most of the spread. In the product
cell at ss_cold the kit's threshold mismatch gives an expected 74 uV rms, of
which the dummy gives 64 uV and S 38 uV, and 79 uV over 64 samples
(cell_charge.sp, ``make cell-sizes`` on commit 2e5e38c). At tt the dummy gives
79 uV of 85 uV.

Cause: a threshold shift of S moves about 2.2 fF/um2 per volt of charge onto
B, because only part of its channel charge stays on B at this edge and source.
The whole channel of the dummy forms from B, about 5.4 fF/um2 per volt, so at
half the area its share is 1.7 times that of S. With the dummy at half width,
the resistance of S times the square of the spread is fixed near
2.6e6 Ohm uV^2 at ss_cold for any width, and S alone needs 535 Ohm for 70 uV.
The budget of 300 Ohm for W plus S cannot be met with it.

The product cell is unchanged. Without the dummy, S at 30 um and W of 40 um
NMOS and 100 um PMOS meet both budgets in the study (272 Ohm and 58 uV at
ss_cold). That sizing leaves the gate feedthrough of S uncancelled, -30 mV of
common mode on each B plate, whose P and N matching the kit's models do not
vary, and it nearly triples the load on the write bus. Storage cell switches
(section "Attempt 3 meets both budgets") lists what it still needs.

The product without the dummy was then drawn and run in the line (commit
4dcd3fb). S alone gave 34.0 uV at ss_cold, within the budget (``make
cell-sizes`` on that commit, schematic), but the line benches on its
extracted core showed three costs, through the trim DAC and the trim
decisions, and the dummy was put back. Storage cell switches, section
Attempt 4, gives them with their figures; taking the dummy out again needs
the DAC range centred anew and more margin on the DAC's carry DNL.
