Read input wire between the core and the amplifier
==================================================

The readout amplifier is simulated from its schematic, and the line joins its
inputs straight to the ports rip and rin of the drawn core. The wire from the
end of the read input bus to the amplifier's input pair is in no netlist, in
the line or in the block testbenches, while the line carries estimated wire
loads for the folding nodes and the outputs.

The drawn bus has 62 fF a line over 469 um of metal 3 (bus_balance, extracted), about 0.13 fF a
micrometre with its neighbours. Each 10 um of a wire like it adds about
1.3 fF a side to the read input node and lowers the read feedback factor by
about 0.0014 at tt, and the trim range rises by the same ratio. The length
depends on where the amplifier is placed, which is not drawn yet.

No load was added here, because the line and the block testbenches lie
outside this work. The read feedback figures therefore hold for a wire of no
length.
