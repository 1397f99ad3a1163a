DC sweep of the write path
==========================

A dc sweep of the write buffer with the array started gmin stepping at every point
under the HSPICE compatibility mode that signoff sets, and 206 points took six minutes
(30 s without the mode). The floating plates of the idle cells make each gmin stepping
slow. A staircase transient with 1 ns steps cost about as much and scattered the
slopes by 0.05 %. write_dc therefore solves seven operating points in each range, the
middle and 50 mV either side, and the last 50 mV at each end of the span, in 23 CPU
seconds at tt.
