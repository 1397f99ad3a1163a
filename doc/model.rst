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
equivalent-time pulse, which the model predicts. Two short decks of the
comparator alone (benches/model_latch.sp and benches/model_comparator.sp)
follow for its noise. The bench prints ``inl_pct`` and ``peak_err_pct`` with
every fitted parameter and the noise terms.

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
   * - Write noise at the cell
     - :math:`S_R`, :math:`f_R`, :math:`S_A`, :math:`f_c`, :math:`a`
     - noise from 1 kHz to 20 GHz in the fast range, cell 0 tracking, with the part of every device
   * - Read noise at the output
     - :math:`v_{read}`
     - noise from 1 kHz to 20 GHz, cell 0 read with the read reset open, with the part of every device
   * - Read input bus capacitance
     - :math:`C_{bus}`
     - AC at 100 MHz in reset, a differential test current into the read input bus
   * - Comparator noise
     - :math:`v_{hold}`, :math:`T`, :math:`v_{pair}`
     - one decision at zero input in a transient of the comparator alone, then noise of the comparator tracking and at the start of integration, from 1 kHz to 1 THz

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
for the operating points. KLU has no noise analysis in ngspice, so the write
noise run comes first, on the sparse solver. Its operating point skips the
direct attempt (``noopiter``), which fails here and would cost 100 iterations
before gmin stepping.

The read noise run follows on the sparse solver, and the deck returns to KLU
after it. It sets the dc levels of the strobes of cell 0 and of the read reset
to a read, and sets them back to their levels at time zero afterwards. Cell 0
is then the only feedback of the readout amplifier, and a capacitor gives no
dc path, so the operating point would find the amplifier in open loop with its
inputs pulled by ``rshunt``. A noiseless 1 GOhm resistor across each capacitor
of cell 0 closes the loop at dc for this run alone and is 1e18 Ohm otherwise.
Its pole is near 300 Hz, below the 1 kHz start of the noise run. Without the
resistors, a run at tt outside the project found the amplifier's inputs at
0.73 V and its outputs 35 mV apart, although the output noise differed by only
1.3 %. The bus capacitance run comes after the two AC runs, with the line
input's AC source set to zero.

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
:math:`y = D(c) - z - h + \delta_k + n`, in LSB, where :math:`D(c)` is the DAC
level of code :math:`c`, :math:`z` the line pedestal before trim, :math:`h` the
half step of the first search of each pair, :math:`\delta_k` the pedestal of
the cell that decision :math:`k` reads against the mean of the 16 cells, and
:math:`n` the noise of that decision, which holds the comparator's own noise
as well as that of the write and the read. Decision :math:`k` reads cell
:math:`k \bmod 16`, as the trim sequence does. The comparator trips at
:math:`v + r` with the inputs straight and at :math:`v - r` with them swapped,
where :math:`v` is its offset and :math:`r` the part that the swap does not
cancel. The search pairs are summed and rounded once, as the trim logic does,
and the pedestal after trim is :math:`D(c) - z` at the code found, times the
LSB.

The DAC level is :math:`D(c) = c` below the 63/64 carry and :math:`c + d`
from code 64 on, where :math:`d` is the DNL of that carry. The cell pedestals
of a line have zero mean and the rms of its cell spread. The function
``pedestal_trials`` draws a line for each calibration, with its offset, swap
residual, DNL and cell pedestals from the figures it is given, and fresh noise
for each decision. Its search arithmetic gives the same codes as the scalar
search that the logic bench checks against, which the tests hold.

Noise
-----

The write noise run splits the density at the cell 0 capacitors into the write
resistors (every resistor of the core: Rin, Rf and the CMFB sense resistors),
the OTA (every other transistor of the core, the idle cells' switches
included, which are off), the cell 0 switches, and the rest of the line with
the testbench's source resistors. The model then takes each write term as a
shape through :math:`H`. The resistors are a white density :math:`S_R` behind
the pole :math:`f_R` of Rf with Cf, and the OTA is a white density
:math:`S_A` with a flicker part of corner :math:`f_c` and slope :math:`a`:

.. math::

   v_R^2 = \int S_R \frac{|H/H_0|^2}{1 + (f/f_R)^2}\,df, \qquad
   v_A^2 = \int S_A \left(1 + (f_c/f)^a\right) |H/H_0|^2\,df,

from 1 kHz up, each fitted in log to the run's own density of that part, the
resistors up to the write path's bandwidth and the OTA up to half of it. The
switches add the kT/C of both 0.5 pF capacitors, :math:`2kT/C_s`, at the
bench's temperature. The bench prints the fitted parameters, the largest error
of either fit (``noise_fit_err_db``), the three terms (``write_res_uv``,
``write_ota_uv``, ``switch_ktc_uv``) and their sum ``write_uv``, and beside
them the integral of each part in the noise run (``run_res_uv``,
``run_ota_uv``, ``run_switch_uv``, ``run_rest_uv``) and of the whole
(``run_write_uv``).

Note that the feedback capacitor Cf puts a pole near 50 MHz on the noise of
the write resistors, far below the write path's bandwidth, so their noise
cannot be taken as a flat density through :math:`H`. Taken so, the resistors
would give about three times their real term. The kT/C of the model is above
the run's own switch part (129 against 98 uV at tt), because the OTA's output
resistance takes part of the sampled kT/C in the run.

The read noise run gives the readout term :math:`v_{read}` as the integral of
the output density from 1 kHz to 20 GHz, with cell 0 in the feedback of the
readout amplifier, the drawn read buses of the extracted core and the 1 pF
load of each output. It is split into the readout amplifier, the trim DAC,
the core (the read switches of cell 0 and the buses with their idle cells)
and the rest of the line (``read_amplifier_uv``, ``read_dac_uv``,
``read_core_uv``, ``read_rest_uv``), and the bench prints the whole as
``read_uv``. At ss_hot, which runs at 85 C, it gave 305 uV against the
306 uV that the noise bench printed as its own read_uv at ss_hot in the CI run
of commit 9ef7e6a.

When the read reset opens, each side of the read input bus keeps the charge
noise of its own capacitance, and the read moves that charge onto the cell
capacitor. The read reset term is therefore

.. math::

   v_{reset} = \frac{\sqrt{2 k T C_{bus}}}{C_s},

with :math:`C_s` = 0.5 pF. :math:`C_{bus}` is the capacitance of one side of
the bus, taken from the imaginary part of its admittance at 100 MHz, where
each side carries half the differential voltage that a differential test
current of 1 A drives. It holds the drawn wire, the read switches of the 16
cells, the reset switch and the gate of the amplifier's input pair. The bench
prints it as ``read_bus_ff`` and the term as ``reset_uv``. The output noise of
the model, ``output_uv``, is the root sum of squares of the write, readout and
read reset terms at the bench's temperature.

Comparator noise
----------------

ngspice has no noise analysis of a clocked circuit, so the comparator's own
noise is an estimate from noise analysis of the comparator alone and from the
analysis below. It is referred to the comparator input, which is the readout
output, and has two parts.

The hold capacitors track the readout outputs through the swap and sampling
switches and keep their kT/C when the clock rises. A noise run of the
comparator tracking, driven by ideal sources at 0.9 V, gives
:math:`v_{hold}` as the integral of the differential density on the hold
nodes from 1 kHz to 1 THz. The bench prints it as ``cmp_hold_uv`` and the
capacitance that it implies on each side, :math:`2kT/v_{hold}^2`, as
``cmp_hold_ff``.

During integration the input pair's current discharges the precharged latch
nodes, and the latch regenerates once a latch NMOS turns on. The decision run
(benches/model_latch.sp) clocks the comparator once at zero input and takes
the integration time :math:`T` from the instant the tail clock rises through
half the supply to the first instant at which either latch NMOS has a
gate-source voltage above its threshold. It also takes the mean common mode of
the held inputs over :math:`T`, which falls by about 90 mV at tt as the tail
pulls the pair's sources down. The noise run (benches/model_comparator.sp)
then holds the pair's gates at that common mode, holds every latch node at
the supply as at the start of integration, and gives the input-referred
density :math:`S_{pair}` of the pair's differential drain current. Averaged
over :math:`T`, the pair gives

.. math::

   v_{pair}^2 = \int S_{pair}(f) \left(\frac{\sin \pi f T}{\pi f T}\right)^2 df,

from 1 kHz to 1 THz, which is :math:`S_{pair}/2T` for a white density. The
bench prints ``cmp_integration_ps``, ``cmp_gate_v``, ``cmp_pair_uv`` and
``cmp_noise_uv``, the root sum of squares of the two parts. The noise of the
regeneration after :math:`T` is left out, because the latch gain by then
divides it, and the pair's current is taken at its value at the start of
integration. The noise of a trim decision, ``decision_uv``, is the root sum
of squares of ``output_uv`` and ``cmp_noise_uv``.

CPU time
--------

The bench prints the CPU seconds of its ngspice runs as ``ngspice_cpu_s``.
One deck of the line serves every block run, because the parse of the kit's
devices alone costs about 15 s, and the two runs that it replaced took 198 s
at tt against 87 s for the one. The whole command was timed by
``/usr/bin/time`` beside the bench without the read noise run, the bus
capacitance run and the comparator decks, both at the same corner on the same
netlist, with ngspice started as signoff starts it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without, s
     - With, s
   * - tt
     - 75.2
     - 77.2
   * - ff_cold
     - 82.7
     - 92.3

The figures are user and system time of the whole command. Timed one by one
inside the deck, the read noise run takes 5.3 s at tt and 2.9 s at ff_cold,
the bus capacitance run 1.7 s and 2.9 s, and the two comparator decks 1.3 s
and 1.2 s, so the additions cost about 8 s a corner. The difference of the
totals at tt is smaller than that, because the same deck run twice beside
other jobs differs by a few seconds. Under ``signoff sim`` on a busy machine,
``ngspice_cpu_s`` was 105.6 s at tt, 98.5 s at ss_hot, 69.0 s at ss_cold and
97.3 s at ff_cold.

Records too long for CI
-----------------------

``make model-records RUN="..."`` writes doc/model_records.rst from a sign-off
run in build/. It reads only what the run prints: the model bench's
command.log, the noise bench's run.log, the run.log of each trim_dac sample
and the table of every row's figures (values.csv). The records give the INL
of each range at every corner, the noise budget with the model's terms beside
the write noise run's own, the comparator's noise, and the pedestal over many
calibrations with every term above, for four search pairs and for one. The generator draws from one fixed seed, so the same run always
gives the same records.
