Model of the line
=================

The model describes one line as a chain of measured blocks. A cell written at
the sampling instant :math:`t_s` holds

.. math::

   c = F\bigl(u(t_s + t_a)\bigr), \qquad u = h * x,

where :math:`x` is the differential line input, :math:`h` the impulse response
of the write path normalised to unity gain at DC, :math:`F` the DC transfer of
the write path from the line input to the tracked cell 0 capacitors, and
:math:`t_a` the aperture delay after the sampling strobe. A read returns
:math:`R(c)`, a cubic in the tracked cell voltage that holds the charge of the
sampling switch, the gain of the flip-around readout and the pedestal at the
trim code in use. Voltages are differential.

The model is written in Python (model/line.py, with the search arithmetic in
model/trim.py). The command bench ``model`` (benches/model.py) runs the block
simulations at the corner it is given, fits the parameters, runs the whole
line on an equivalent-time pulse and compares the two. It prints ``inl_pct``
and ``peak_err_pct`` with every fitted parameter.

Block runs
----------

Every parameter comes from one ngspice run of the line (benches/model_blocks.sp)
at the same corner, with the core taken from its extracted netlist. Only cell 0
is strobed, the comparator is idle and the trim code is 64.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Analysis
   * - DC transfer of each range
     - :math:`F`
     - DC sweep of the input from -0.5 V to 0.5 V in 50 mV steps, cell 0 tracking
   * - Write path response of each range
     - :math:`H`
     - AC from 1 MHz to 10 GHz, cell 0 tracking, fitted up to 4 GHz
   * - Read transfer
     - :math:`R`
     - cell 0 written at -0.5, -0.25, 0, 0.25 and 0.5 V and read 60 ns after the read strobe
   * - Trim step
     - LSB
     - the zero level read again at code 65
   * - Aperture delay
     - :math:`t_a`
     - cell 0 written while the input ramps at 60 mV/ns through the sampling instant, then read

The DC sweep uses ``rshunt`` of 1 TOhm so that the plates of the idle cells have
a DC path. Without it, most points fall back to gmin stepping and the two
sweeps take twice as long. The transient runs with the settings of the line
testbenches (KLU, reltol 1e-3 and a 4 ns step limit).

Write path
----------

The buffer is an inverting amplifier with :math:`R_f = R_{in}`, so its gain
in each range follows from its loop gain :math:`T`:

.. math::

   G = -\frac{R_f}{R_{in} + R_s}\,\frac{T}{1 + T}.

The bench prints the slope of :math:`F` at zero input as ``gain_fast`` and
``gain_slow``, and the loop gain that this gain implies for a ratio of one as
``loop_gain_fast`` and ``loop_gain_slow``. The 50 Ohm source is part of the
ratio, so these loop gains are slightly low.

The response :math:`H(s) = B(s)/A(s)` is a rational fit to the AC data. The
fit takes the lowest order, up to six poles, whose magnitude stays within
0.05 dB of the data, and every pole must lie in the left half-plane. The
response holds the buffer's closed loop, the write and sampling switches, the
cell and the bus with its idle cells. ``bw_fast_mhz`` and ``bw_slow_mhz`` are
the -3 dB frequencies of the fits.

INL
---

``inl_pct`` is the integral nonlinearity of :math:`R(F(v))` over the input span
from -0.5 V to 0.5 V, taken as the largest deviation from the straight line
through the two span ends, over the output span. The figure is the worse of
the two ranges. The read transfer is measured in the fast range and serves
both.

Pulse comparison
----------------

The whole line (benches/model_pulse.sp) writes a trapezoidal pulse from -0.4 V
to 0.4 V with a 3 ns rise, a 1 ns top and a 6 ns fall, repeated every 17 ns.
Cell :math:`i` is strobed every 16 ns, so it meets pulse :math:`i` at the phase
:math:`14.6 - i` ns, and the 16 cells rebuild the pulse at 1 ns steps. The
cells are then read in 80 ns slots, each value taken 60 ns after its read
strobe, with the trim code held at 64 and the comparator idle.

The model predicts each read from the same input and strobe times. The peak is
the read farthest from the predicted baseline :math:`R(F(-0.4))` in the
direction of the pulse, and

.. math::

   \text{peak\_err\_pct} = 100\,\frac{\lvert p_{line} - p_{model}\rvert}{p_{model}},

with both peaks measured from the predicted baseline, so the denominator is
the predicted pulse amplitude at the sampled phases. The bench also prints the
rms and the largest error over the 16 cells, in percent of the predicted
amplitude from -0.4 V to 0.4 V, and writes each read with its prediction to
records.txt.

Pedestal
--------

The trim search (model/trim.py) sees the read at each trial code as
:math:`y = c - z - h + n`, in LSB, where :math:`z` is the pre-trim pedestal,
:math:`h` the half step of the first search and :math:`n` the write noise that
the decision reads. Two searches with the comparator inputs swapped give the
code :math:`\lfloor (c_0 + c_1 + 1)/2 \rfloor`, and four search pairs are
averaged before the rounding. The residual pedestal is the code less the zero,
times the LSB that the block run measures. The DNL of the code found shifts
it further.

Noise
-----

The noise held in a cell is the input-referred density of the write path
through :math:`H` and the kT/C of the two 0.5 pF capacitors,

.. math::

   v_w^2 = S_{in} G^2 B_n + \frac{2kT}{C_s},

where :math:`B_n` is the noise bandwidth of the fitted :math:`H`. The read
reset samples kT/C on the read input bus (:math:`C_b` a side), which reaches
the output as charge on the cell capacitor, :math:`v_r^2 = 2kTC_b/C_s^2`.

CPU time
--------

The bench runs its two ngspice decks in turn and prints the CPU seconds of
each as ``blocks_cpu_s`` and ``pulse_cpu_s``. The whole command took 73 CPU
seconds at tt. With other jobs on the machine the two runs took 84 and 37 s at
ss_hot, 87 and 36 s at ss_cold, and 143 and 52 s at ff_cold. The block run was not
timed analysis by analysis. Its transient is shorter than the pulse run, so
most of its time is taken to be in the DC sweeps and operating points, where
ngspice started dynamic gmin stepping 45 times at ff_cold.
