Repeated reads of one cell drift
================================

The first trim_dac run at tt (schematic) read cell 0 four times without writing it again.
It gave a range of 58.6 mV, and the code step on a fresh read (0.48 mV) differed from the same step on a held read (0.43 mV).
The cause is in the read itself.
During a read the input bus settles at vcm plus the input voltage of the amplifier (up to 26 mV with the trim code at an end), so the bus capacitance takes that voltage times its value from the cell, and the next reset throws this charge away.
The next read of the same cell is shifted by the previous input voltage times (1/beta - 1), about 0.22 with beta = 0.82.
The bench now writes zero into cell 0 at the start of every read slot, and the two steps then agree within 0.5 % at every corner.
The trim search reads cell 0 repeatedly, so cell 0 must be written again before each decision there too, or the search integrates its own input voltages.
