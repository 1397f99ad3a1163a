# BONSAM

BONSAM is one line of a switched-capacitor analog sampling memory on SKY130, for a
sixteen-line photodetector readout chip. A fully differential write buffer copies
the input onto 16 differential storage cells, one cell at a time with bottom-plate
sampling, and a flip-around readout amplifier reads each cell back in voltage
mode, so the gain does not depend on capacitor matching. A 7-bit current trim DAC
at the readout amplifier cancels the line pedestal. Its code is found by
SystemVerilog logic that runs two successive-approximation searches with the
comparator inputs swapped and averages them, so the comparator offset cancels.

Sixteen such lines share one input and together sample it at 1 GS/s. One line
takes every sixteenth sample, so its cells are strobed one after another at
62.5 MHz, 16 ns apart. The strobes, the bias currents and vcm come from the
testbench until the sampling DLL is added.

```
                  Rf (with Cf)
             +---/\/\---+
 inp --Rs--Rin--+--| OTA  |--+-- write bus --[W]-- A ==Cs== B --[S]-- vcm
 inn --Rs--Rin--+--| CMFB |--+                     |          |
                     fast                         [RA]       [RB]    (16 cells, 2 sides)
                                                   |          |
                                        read output bus    read input bus
                                                   |          |
                                              +----+----------+----+
     code[6:0], half --> trim DAC ----------> | readout amplifier  | --> outp, outn
                         (replica bias)       | CMFB, reset rrst   |
                                              +---------+----------+
                                                        |
                            swap, cclk --> StrongARM latch --> cmp --> trim logic
```

## Results

All figures below come from one `signoff run signoff/bonsam.toml` of commit
551f997 on a clean clone (8 cores, 40 minutes). The CI run of commit a424233
(`.ci/run`, 42 minutes) gave the same table. Every analog block was simulated
from its schematic netlist with estimated wire loads: no layout is drawn yet, so
the rows that the specification holds on the extracted core are so far met on
the schematic only. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold
(1.7 V, -20 C) and ff_cold (1.9 V, -20 C), and mismatch rows take 8 fixed-seed
samples at each corner.

| row | limit | worst | where | best | source |
|---|---|---|---|---|---|
| fast-range bandwidth, input to tracked cell | at least 150 MHz | 235.1 MHz | ss_hot | 484.0 MHz | schematic |
| stretch: fast-range bandwidth | at least 250 MHz | 235.1 MHz (missed) | ss_hot | 484.0 MHz | schematic |
| slow-range bandwidth | at least 60 MHz | 168.8 MHz | ss_hot | 309.1 MHz | schematic |
| slow-range write buffer current over fast | at most 40 % | 37.9 % | ff_cold | 37.6 % | schematic |
| read-back settling, 60 ns after the strobe | at most 0.5 mV | 0.010 mV | ss_hot | 0.004 mV | schematic |
| trim DAC range | at least 60 mV | 61.2 mV | ss_hot | 63.2 mV | schematic |
| line pedestal after trim, each sample | at most 0.6 mV | 0.435 mV | ss_cold sample 2 | 0.028 mV | schematic |
| line pedestal before trim (reported) | none | 10.0 mV | | 0.62 mV | schematic |
| cell-to-cell spread after trim (reported) | none | 0.67 mV rms | | 0.086 mV rms | schematic |
| output noise at 85 C (estimate from .noise and analysis) | at most 700 uV rms | 496 uV rms | ff_cold | 459 uV rms | schematic |
| whole line, 16-level pattern, typical | at most 5 mV | 0.21 mV | tt | | schematic and logic |
| whole line, 16-level pattern, every corner | at most 5 mV | 0.34 mV | ss_hot | 0.21 mV | schematic and logic |
| power, fast range | at most 8 mW | 3.93 mW | tt | | schematic |
| write buffer DM phase margin, worse range | at least 60 deg | 68.2 deg | ff_cold | 76.5 deg | schematic |
| write buffer CM phase margin, worse range | at least 45 deg | 84.6 deg | ff_cold | 88.0 deg | schematic |
| readout amplifier DM phase margin | at least 60 deg | 67.2 deg | ss_cold | 79.7 deg | schematic |
| readout amplifier CM phase margin | at least 45 deg | 55.1 deg | ff_cold | 62.0 deg | schematic |
| write buffer start-up, output CM error | at most 10 mV | 5.1 mV | ss_cold | 0.96 mV | schematic |
| readout amplifier start-up, output CM error | at most 10 mV | 6.8 mV | ss_hot | 0.08 mV | schematic |
| INL over 1 V, model | at most 0.5 % | not built yet | | | model |
| model against transistors, pulse peak | at most 2 % | not built yet | | | model |
| logic bench, reset test, OpenROAD flow | 0 failures, 0 unknowns, 0 violations, no negative slack | not built yet | | | |

The project holds a few rows of its own on top of the specification:

| row | limit | worst | where | source |
|---|---|---|---|---|
| comparator decision at 0.25 mV | at most 10 ns | 1.71 ns | ss_cold | schematic |
| comparator offset, sigma of 8 samples | at most 5 mV | 2.15 mV | tt | schematic |
| comparator offset left after the swap | at most 0.1 mV | 0.021 mV | tt sample 5 | schematic |
| pedestal after trimming a 15 mV input offset | at most 0.6 mV | 0.14 mV | tt | schematic and logic |
| pedestal of cells written fast and read slow | at most 0.6 mV | 0.14 mV | tt | schematic and logic |
| half step over one code step | -0.6 to -0.4 | -0.50 | tt | schematic |
| code step, held read against fresh read | at most 2 % | 0.35 % | ff_cold | schematic |

Rows not yet met or not yet built are listed in signoff/pending.

![read-back of the 16-level pattern at tt](doc/line_readback.png)

The plot shows the line bench at tt from the same run: the read-back of the 16
cells against the input at each sampling instant, and the error after the gain
fit (doc/line_readback.png, made by doc/plot_readback.py from that run's records).

## Building and testing

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the trim logic for co-simulation, and runs the whole line at the typical corner, printing the read-back figures |
| `make test` | what CI runs: the build, pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages of requirements.txt, checks that the tools
are present and calls `make test`, then prints signoff/pending.

The line testbenches take their strobes from a d_source vector file that
tb/bonsam_sequencer.sv writes at build time in Icarus, and co-simulate the trim
logic through d_cosim with a Verilator model that the vlnggen script of ngspice
builds from rtl/bonsam_trim.sv. Co-simulating in Icarus stalled ngspice or
filled its log with errors (doc/failures/icarus_cosim.rst). These benches build
the logic with one search pair (`TRIM_REPEATS=1`, and `repeats` in the decks),
while the product default is four; doc/cpu_time.rst gives the reason.

The project needs ngspice 45 with the Icarus shim of d_cosim, xschem, Icarus
Verilog 13, Yosys, the SKY130 PDK in `$PDK_ROOT/sky130A`, Python 3 with numpy,
scipy, matplotlib and pytest, and `signoff`, the sign-off tool that judges every
row of the specification from the benches in signoff/bonsam.toml. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, the rows and parts that are
not met or not built yet.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bonsam_cell, bonsam_wbuf, bonsam_readamp, bonsam_trimdac, bonsam_comparator |
| spice/ | bonsam_array and bonsam_line, written by hand above the leaves |
| rtl/ | bonsam_trim, the trim logic |
| tb/ | SystemVerilog testbenches and the co-simulated strobe sequencer |
| benches/ | ngspice testbenches, the figure code of the line benches |
| model/ | Python model |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, design review, design failure notes |
| tests/ | pytest for the model, the figure code and the trim arithmetic |
