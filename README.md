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

RESULTS_TABLE

## Building and testing

Two commands do all the set-up on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, compiles the trim logic for co-simulation, and runs the whole line at the typical corner, printing the read-back figures |
| `make test` | what CI runs: the build, pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages of requirements.txt, checks that the tools
are present and calls `make test`, then prints signoff/pending.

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
| tests/ | pytest for the model and the figure code; cases/ and fixtures/ |
