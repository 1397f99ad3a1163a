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
model/trim.py). The command bench ``model`` (benches/model.py) runs one
ngspice deck of the line (benches/model_line.sp) at the corner it is given. The
first part of the run fits the parameters and the second writes and reads an
equivalent-time pulse, which the model predicts. The bench prints ``inl_pct``
and ``peak_err_pct`` with every fitted parameter.

Block runs
----------

Every parameter comes from the first part of the run, at the same corner, with
the core taken from its extracted netlist. Only cell 0 is strobed, the
comparator is idle and the trim code is 64.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Analysis
   * - Write path response of each range
     - :math:`H`
     - AC from 1 MHz to 10 GHz, cell 0 tracking, fitted up to 4 GHz
   * - DC transfer of each range
     - :math:`F`
     - cell 0 tracking a triangle from -0.6 V to 0.6 V and back, 170 ns a leg, read at 21 levels from -0.5 V to 0.5 V
   * - Read transfer
     - :math:`R`
     - cell 0 written at -0.5, -0.25, 0, 0.25 and 0.5 V and read 60 ns after the read strobe
   * - Trim step
     - LSB
     - the output shift when the code steps from 64 to 65 during a held read, taken 60 ns after the step
   * - Aperture delay
     - :math:`t_a`
     - cell 0 written while the input ramps at 60 mV/ns through the sampling instant, then read

The transfer :math:`F` at each level is the mean of the cell voltage on the
rising and on the falling leg of the triangle. The write path lags the
triangle by about 4 mV in the fast range and 6.5 mV in the slow range, and the
mean cancels this lag to first order. The slow-range triangle starts from the
operating point, and the fast range is switched on 60 ns before its own
triangle starts, so that the bias of the range change has settled. Against the
DC sweeps that this bench used before, the mean differed by at most 0.07 mV at
any level at tt. The triangles replace those sweeps because at ff_cold almost
every point of a DC sweep needed gmin stepping.

The trim step was taken before from a fresh read at code 65 against the read
transfer, whose fit residual (about 0.015 mV at tt) is 3 % of a step. The held
step settles within 20 ns and agrees with the trim range over 127 codes. The
run uses KLU, reltol 1e-3 and a 4 ns step limit, as the line testbenches do.
The option ``rshunt`` of 1 TOhm gives the plates of the idle cells a DC path
for the operating points.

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

After the block part, the line writes a trapezoidal pulse from -0.4 V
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
No block run measures :math:`S_{in}` or :math:`C_b` yet, so the records take
the write path, readout and read reset terms from the noise bench.

CPU time
--------

The bench prints the CPU seconds of its ngspice run as ``ngspice_cpu_s``. The
figures of the current bench and of the two-run bench that it replaced are
below, each measured by ``signoff sim`` at one corner with the
other jobs of the machine running.

.. list-table::
   :header-rows: 1

   * - Corner
     - Two runs, s
     - One run, s
   * - tt
     - 198 (129 and 69)
     - 87
   * - ff_cold
     - 236 (177 and 59)
     - 79

Records too long for CI
-----------------------

``make model-records RUN="..."`` writes doc/model_records.rst from the model
and noise benches of a sign-off run in build/. It gives the INL of each range
at every corner, the pedestal over many calibrations with write noise for
four search pairs and for one, and the noise budget.
