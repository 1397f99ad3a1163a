Fresh reads of trim_dac depend on the step limit
================================================

With the project's reltol of 3e-4 and a 2 ns step limit, trim_dac (schematic) gave a held-to-fresh step difference of 2.42 % on tt sample 1 and 1.54 % on tt sample 3, against 0.3 % at the typical corner without mismatch.
A rerun of sample 1 at 0.5 ns gave 0.54 %, at 0.2 ns 0.38 %, and the fresh step itself moved by up to 10 uV between these runs, while the held step stayed within 0.5 uV.
Every fresh read starts from a new write and reset of cell 0, and at this tolerance the charge that the switches leave on the cell is resolved only to a few uV, which is a twentieth of an LSB.
The deck now sets reltol to 1e-4. With it, every figure of samples 1 and 3 at a 2 ns step limit lies within 0.001 LSB, 0.1 % of a step and 0.001 mV of a run at 0.2 ns and reltol 1e-5.
