Range settling, attempt 2: fixed mirror ratios with tail-unit sinks
===================================================================

The reference and every mirror ratio stay fixed, and fast adds the legs MTF,
M3F, M4F, M9F and M10F through switches at their drains, so the DC levels of
the bias nodes are the same in both ranges. The extra branch sinks were copies
of the tail unit on ibw. MTF and M9F then moved ibw by up to 30 mV and the
output common mode by up to 200 mV for about 20 ns when the legs switched.

range_settle at ss_hot on the schematic, 2 to 3 mismatch samples (runs outside
the project that were not kept): the first cell was up to 0.37 mV off the last.
