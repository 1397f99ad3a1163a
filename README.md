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

The datasheet, doc/datasheet.rst, gives the pins, the timing and the
electrical characteristics of the line with Min, Typ and Max over the corners.

## Results

All figures below come from the CI run of commit cb931b9 (`.ci/run` on a clean
clone, eight cores, sign-off on four), and the CI runs of commits c66e26b and
cdec39c gave the same figure for every row. All three ended OPEN: the rows
marked missed below are listed in signoff/pending. The core, that is the write buffer with its CMFB, the 16
cells and the three bus pairs, is drawn in Magic and every bench that holds it
simulates its extracted netlist. The readout amplifier, the trim DAC and the
comparator are still simulated from their schematics with estimated wire
loads, so a row that holds the whole line says "extracted core" for its
source. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V,
-20 C) and ff_cold (1.9 V, -20 C), and the mismatch rows take 8 fixed-seed
samples at each corner.

| row | limit | worst | where | best | source |
|---|---|---|---|---|---|
| fast-range bandwidth, input to tracked cell | at least 150 MHz | 259.0 MHz | ss_hot | 621.5 MHz | extracted |
| stretch: fast-range bandwidth | at least 250 MHz | 259.0 MHz (met) | ss_hot | 621.5 MHz | extracted |
| slow-range bandwidth | at least 60 MHz | 188.2 MHz | ss_hot | 344.5 MHz | extracted |
| slow-range write buffer current over fast, vdd supply current, ibw reference not counted | at most 40 % | 39.16 % | ff_cold | 38.85 % | extracted |
| read-back settling, 60 ns after the strobe | at most 0.5 mV | 0.031 mV | ff_cold | 0.009 mV | extracted core |
| trim DAC range | at least 60 mV | 61.19 mV | ss_hot | 62.75 mV | extracted core |
| line pedestal after trim, each sample | at most 0.6 mV | 0.670 mV (missed) | tt sample 8 | 0.072 mV | extracted core |
| line pedestal before trim (reported) | none | 15.49 mV |  | 3.15 mV | extracted core |
| cell-to-cell spread after trim, cells that held zero before (reported) | none | 0.146 mV rms |  | 0.051 mV rms | extracted core |
| output noise at 85 C (estimate from .noise and analysis) | at most 700 uV rms | 414 uV rms | ff_cold temp=85 | 396 uV rms | extracted core |
| whole line, 16-level pattern, typical, levels of the line testbench, at most 0.6 V apart from one cell to the next | at most 5 mV | 0.70 mV | tt |  | extracted core and logic |
| whole line, 16-level pattern, every corner, levels of the line testbench, at most 0.6 V apart from one cell to the next | at most 5 mV | 1.73 mV | ss_hot | 0.70 mV | extracted core and logic |
| power, fast range | at most 8 mW | 7.12 mW | tt |  | extracted core |
| write buffer DM phase margin, worse range | at least 60 deg | 76.1 deg | ff_cold | 80.6 deg | extracted |
| write buffer CM phase margin, worse range | at least 45 deg | 61.2 deg | ff_cold | 64.8 deg | extracted |
| readout amplifier DM phase margin | at least 60 deg | 67.5 deg | ss_cold | 82.7 deg | extracted core |
| readout amplifier CM phase margin | at least 45 deg | 60.2 deg | ff_cold | 67.2 deg | extracted core |
| write buffer start-up, output CM error | at most 10 mV | 5.02 mV | ff_cold | 0.68 mV | extracted core |
| readout amplifier start-up, output CM error | at most 10 mV | 5.72 mV | ss_hot | 0.04 mV | extracted core |
| INL over 1 V, worse range | at most 0.5 % | 0.036 % | ss_hot | 0.008 % | model |
| model against transistors, pulse peak | at most 2 % | 0.54 % | ss_cold | 0.01 % | model and extracted core |
| logic bench failures | 0 | 0 | tt |  | logic |
| unknown outputs after reset, Icarus | 0 | 0 | tt |  | logic |
| flow violations, routed trim logic | 0 | 0 | tt |  | flow |
| worst slack, slow corner, 5 % derate | at least 0 ns | 0.246 ns | tt |  | flow |
| worst slack, fast corner, 5 % derate | at least 0 ns | 0.279 ns | tt |  | flow |

A larger step from one cell to the next is not settled when the cell samples,
most in the slow range, and leaves a larger error than the 16-level pattern
rows. A cell's previous content also moves its next sample, most in the slow
range.

The project holds rows of its own on top of the specification. The write
buffer rows are on the extracted core, the others on the line with the
extracted core.

| row | limit | worst | where |
|---|---|---|---|
| comparator decision at 0.25 mV | at most 10 ns | 1.72 ns | ss_cold |
| comparator offset, sigma of 8 samples | at most 5 mV | 2.15 mV | tt, sigma of 8 samples |
| comparator offset left after the swap | at most 0.1 mV | 0.029 mV | tt sample 2 |
| pedestal after trimming a 16.8 mV input offset, zero just above the 95/96 carry | at most 0.6 mV | 0.593 mV | ss_hot |
| pedestal of cells written fast and read slow | at most 0.6 mV | 0.191 mV | ss_hot |
| half step over one code step | -0.6 to -0.4 | -0.485 | ss_hot |
| code step, held read against fresh read | at most 2 % | 1.12 % | ss_hot |
| trim range on 8 samples at tt and ss_hot | at least 60 mV | 60.55 mV | ss_hot sample 3 |
| trim range on 8 samples at ff_cold | at most 64 mV | 63.53 mV | ff_cold sample 7 |
| DNL at the major carries, 8 samples at tt and ff_cold | at most 0.1 LSB | 0.0988 LSB | ff_cold sample 1 |
| folding branch over the full-scale sink | at least 1.3 | 2.76 | ff_cold |
| fast-range loop gain from the write gain | at least 20 | 28.9 | ff_cold |
| slow-range loop gain from the write gain | at least 12 | 15.1 | ff_cold |
| write loop peaking, extracted | at most 0.28 dB | 0.147 dB | ff_cold |
| first cell 15 ns after a range change, against the last | at most 0.05 mV | 0.186 mV (missed, out of reach) | ss_hot sample 1 |
| cells 31 ns or more after a range change, against the last | at most 0.05 mV | 0.035 mV | ss_cold sample 1 |
| core alone, fast-range bandwidth (signoff/core.toml) | at least 150 MHz | 259.0 MHz | ss_hot |
| read feedback factor with one cell | 0.85 to 0.88 | 0.716 (missed, out of reach) | ff_cold |
| P against N wiring capacitance of each bus (signoff/core.toml) | at most 2 % | 0.86 % | tt |

signoff/core.toml also runs DRC (Magic and KLayout), LVS and extraction of
the core, with zero errors and a match. Rows not yet met and parts not yet
built are listed in signoff/pending, with the crossed corners of
doc/crossed_corners.rst, which run outside CI.

The pedestal after trim has no margin with the one search pair that the
transistor benches simulate, where the product's trim logic runs four, and it
misses at tt sample 8 (0.670 mV in the slow range). The layout script writes
the extracted wiring capacitors in a fixed order, so every build gives this
figure; before, the same sample moved between 0.190 and 0.647 mV from one
clean clone to the next (doc/failures/pedestal_search_spread.rst). The row is
listed in signoff/pending with its attempts.

![read-back of the 16-level pattern at tt](doc/line_readback.png)

The plot shows the line bench at tt in the same CI run: the read-back of the
16 cells of each range against the input at each sampling instant, and the
error after the gain fit (doc/line_readback.png, made by doc/plot_readback.py
from that run's records).

![the drawn core](doc/core_layout.png)

The core is 652 um by 142 um: the write buffer at the left end, then the 16
cross-quads of capacitors in one row with their dummy ring, the switch strips
above and below, and the buses along the strips (doc/core_layout.png, made by
doc/plot_layout.py from the GDS that `make layout` writes).

## Building and testing

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the trim logic for co-simulation, draws and extracts the core, and runs the whole line at the typical corner, printing the read-back figures |
| `make test` | what CI runs: the build, pytest, then `signoff run` on every configuration in signoff/ |
| `make datasheet RUN="..."` | after `make test`, writes doc/datasheet.rst and its plots from the sign-off records in build/, naming the run |
| `make symbols` | writes the xschem symbol of each leaf from its schematic, for use in a schematic of one's own |
| `make crossed` | the block testbenches at the crossed corners of doc/crossed_corners.rst, outside CI |
| `make cell-sizes` | the switch sizing study of the storage cell in doc/cell_switches.rst, outside CI |
| `make model-records RUN="..."` | after `make test`, writes doc/model_records.rst from the model and noise benches, the trim_dac runs and the mismatch rows of the sign-off run in build/ |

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
Verilog 13, Verilator, Yosys, Magic, Netgen, KLayout, the SKY130 PDK in
`$PDK_ROOT/sky130A`, Python 3 with numpy, scipy, matplotlib and pytest, and
`signoff`, the sign-off tool that judges every row of the specification from
the benches in signoff/bonsam.toml, and the drawn core's DRC, LVS, extraction
and rows from signoff/core.toml. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, the rows and parts that are
not met or not built yet.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics: bonsam_cell, bonsam_wbuf, bonsam_readamp, bonsam_trimdac, bonsam_comparator |
| spice/ | bonsam_core (write buffer and 16 cells) and bonsam_line, written by hand above the leaves |
| layout/ | bonsam_core.tcl, the Magic script that draws the core |
| rtl/ | bonsam_trim, the trim logic |
| tb/ | SystemVerilog testbenches and the co-simulated strobe sequencer |
| benches/ | ngspice testbenches and the figure code of the benches |
| model/ | Python model |
| flow/ | the stock OpenROAD flow configuration of the trim logic and its script |
| signoff/ | sign-off configurations (bonsam.toml for the line, core.toml for the drawn core), the locked limits and the pending list |
| crossed/ | the crossed corners, run by `make crossed` outside CI |
| doc/ | design review, crossed corners, CPU time, design failure notes, plots and their generators |
| tests/ | pytest for the model, the figure code and the trim arithmetic; faults/ holds the planted faults |
