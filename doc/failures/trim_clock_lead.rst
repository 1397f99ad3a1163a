Trim clock lead
===============

The line testbenches clocked the trim logic 3 ns after the comparator clock,
and set start and fast 1 ns before the first trim clock of a calibration. The
co-simulated logic has no gate delay, so every bench passed. The routed logic
needs up to 9.0 ns from cmp to the stored trial code at the slow corner, and
its constraints give cmp 10 ns before the clock edge, so the sequence could
not have worked with the real logic.

The sequencer now raises the trim clock 14 ns after the comparator clock,
10 ns into the reset of the next read, and sets start and fast 10 ns ahead of
the first trim clock. The new trial code reaches the DAC 6 ns before the next
read strobe, while the read input bus is still held at vcm. A calibration
takes 11 ns longer, and the decks' calibration length follows. The line,
readback and pedestal benches at tt gave the same codes as before.

With the trim clock inside the reset, d_cosim prints "XSPICE time is behind
vtime" at some trim clocks: ngspice rejected a time step after the
co-simulated logic had already advanced, which the logic cannot undo. In the
CI run of commit 0180465 this happened 243 times over the line, readback and
pedestal runs, with the logic at most 3.1 ns ahead. A code change then lands
at most 13.1 ns into the reset, still ahead of the read strobe at 16 ns, and
no decision was taken twice (every calibration ended on time and the codes
stayed within one step of those of earlier runs).
