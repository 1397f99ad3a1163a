Co-simulation port wider than 32 bits
=====================================

The first line testbench stalled ngspice at the first strobe. The sequencer
then had one 63-bit output port.

Cause: the Icarus shim of d_cosim keeps one 32-bit word of each port, and a
change in a wider port leaves ngspice waiting for the Verilog side. A 40-bit
test port stalled in the same way, and a 32-bit one did not.

Fix: the wrapper tb/bonsam_cosim.sv splits its outputs into ports of 32 bits
or less. The d_cosim instance still takes one input list and one output list,
which are filled port after port, each most significant bit first.
