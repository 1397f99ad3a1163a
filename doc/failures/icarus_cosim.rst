Icarus co-simulation of the sequencer
=====================================

The first line testbenches ran the strobe sequencer and the trim logic
together in Icarus through d_cosim. Two faults came up.

A 63-bit output port stalled ngspice at the first strobe. The Icarus shim of
d_cosim keeps one 32-bit word a port, and a 40-bit test port stalled in the
same way while a 32-bit one did not. Splitting the ports cured the stall.

With the transistors in place, the log then filled with "time reversal"
errors from the shim. The shim advances Icarus to every trial time of the
transient, so a rejected timestep leaves Icarus ahead of ngspice. The run goes
on, but signoff rightly voids a run whose log has ngspice errors, and the
sequencer's hundreds of strobe events made rejected steps near an event
common (power bench at tt, 300 ns, 61 errors, in a working copy whose write
buffer was an earlier schematic of the block).

Fix: the strobe schedule does not depend on the comparator, so an Icarus run
at build time writes it as a d_source vector file (tb/bonsam_sequencer.sv),
and only the trim logic is co-simulated, built by vlnggen with Verilator from
tb/bonsam_trim_cosim.sv. The Verilator model is clocked logic with no delays,
so it is evaluated only when its inputs change and never runs ahead of
ngspice.
