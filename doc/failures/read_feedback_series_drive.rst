Series drive of the read feedback bench
=======================================

The first form of the read feedback deck broke the read loop as read_stb
does, with a voltage source in series between the amplifier output and the
node that feeds the cell and the 1 pF load, and drove a current into the
inputs for its second run. It gave a factor of 0.725 at tt and 27.0 fF for the
input pair (``signoff sim`` at tt of the deck before commit 24c295e, extracted core, not kept).

The series source moves the amplifier's own output about a hundred times as
far as the feedback node. The folding node follows the output through the
cascode's output conductance, and the pair's gate to drain capacitance then
loads the input as if the output were swinging. The pair's figure fell from
27.0 fF at 1 MHz to 18.1 fF at 100 MHz, a sign of this. The split of each
part into a load on the input and a coupling to the output holds only if
every node of the amplifier follows the input and the feedback node alone.

The deck now drives a current into the outputs for the first run, so that the
amplifier output and the feedback node are one node in both runs. The pair
reads 17.1 fF at 1, 10 and 100 MHz, and the factor 0.735 at tt (read_feedback, CI run of commit 12210e5, extracted core). read_stb is
not affected, because its double injection measures the loop gain and not the
load of the input.
