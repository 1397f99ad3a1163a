"""Behavioural model of the BONSAM line.

A cell holds F(u(t_s + t_a)): u is the line input filtered by the write path's
small-signal response H normalised to its DC value, F the write path's DC
transfer from the input to the tracked cell 0 capacitors, t_s the instant at
which the sampling strobe falls and t_a the aperture delay. A read returns
R(c), a polynomial in the tracked cell voltage c that holds the charge of the
sampling switch and the gain and offset of the flip-around readout. Voltages
are differential, in V, and times in s.
"""

import math

import numpy as np
from scipy import interpolate, optimize, signal

import trim

BOLTZMANN = 1.380649e-23

# the fit runs in s / (2 pi 1 GHz), so that its polynomial terms stay near unity
FREQUENCY_SCALE = 2 * math.pi * 1e9


class Transfer:
    """Rational fit H(s) = B(s) / A(s) of a measured frequency response."""

    def __init__(self, numerator, denominator):
        self.numerator = np.asarray(numerator, dtype=float)
        self.denominator = np.asarray(denominator, dtype=float)
        poles = self.poles()
        if np.any(poles.real >= 0):
            raise ValueError(f"fitted poles {poles} Hz are not all in the left half-plane")

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency) / FREQUENCY_SCALE
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    @property
    def dc(self):
        return float(self.numerator[0] / self.denominator[0])

    def poles(self):
        return np.roots(self.denominator[::-1]) * FREQUENCY_SCALE / (2 * math.pi)

    def bandwidth(self, low=1e5, high=1e11):
        """-3 dB frequency against the DC value, in Hz."""
        drop = lambda frequency: 20 * math.log10(abs(self.response(frequency) / self.dc)) + 10 * math.log10(2)
        grid = np.logspace(math.log10(low), math.log10(high), 2000)
        below = np.flatnonzero([drop(frequency) < 0 for frequency in grid])
        if below.size == 0 or below[0] == 0:
            raise ValueError("the response does not fall through -3 dB in the range")
        return optimize.brentq(drop, grid[below[0] - 1], grid[below[0]], xtol=1.0)

    def peaking_db(self):
        grid = np.logspace(5, 11, 2000)
        return float(20 * np.log10(np.max(np.abs(self.response(grid) / self.dc))))

    def filter(self, times, values, step=5e-12):
        """Response of H/H(0) to the piecewise-linear input (times, values) on a uniform grid."""
        times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
        if np.any(np.diff(times) < 0):
            raise ValueError("input times do not rise")
        grid = np.arange(times[0], times[-1] + step / 2, step)
        drive = np.interp(grid, times, values)
        system = signal.lti(self.numerator[::-1] / self.dc, self.denominator[::-1])
        # the state starts at the DC solution of the first input value
        _, output, _ = signal.lsim(system, drive - drive[0], (grid - grid[0]) * FREQUENCY_SCALE, interp=True)
        return grid, output + drive[0]


def fit_transfer(frequency, response, zeros=4, poles=5, iterations=30):
    """Sanathanan-Koerner fit of a rational transfer to complex data."""
    frequency, response = np.asarray(frequency), np.asarray(response)
    if len(frequency) < 2 * (zeros + poles + 1):
        raise ValueError(f"{len(frequency)} points cannot fit {zeros} zeros and {poles} poles")
    s = 2j * math.pi * frequency / FREQUENCY_SCALE
    weight = np.abs(response)
    for _ in range(iterations):
        terms = np.hstack([np.column_stack([s ** k for k in range(zeros + 1)]),
                           np.column_stack([-response * s ** k for k in range(1, poles + 1)])])
        terms = terms / weight[:, None]
        target = response / weight
        solution, *_ = np.linalg.lstsq(np.vstack([terms.real, terms.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], s)) * np.abs(response)
    return Transfer(numerator, denominator)


def fit_response(frequency, response, tolerance_db, largest=6):
    """Lowest-order stable fit within tolerance_db, one pole and one zero at a time.

    Returns the fit and its largest magnitude error in dB.
    """
    for poles in range(1, largest + 1):
        try:
            transfer = fit_transfer(frequency, response, zeros=poles - 1, poles=poles)
        except ValueError:
            continue
        error, _ = fit_error_db(transfer, frequency, response)
        if error <= tolerance_db:
            return transfer, error
    raise ValueError(f"no stable fit of up to {largest} poles is within {tolerance_db} dB")


def fit_error_db(transfer, frequency, response):
    """Largest magnitude error of the fit in dB, and its largest phase error in degrees."""
    ratio = transfer.response(frequency) / np.asarray(response)
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.angle(ratio, deg=True))))


def loop_gain(gain, ratio=1.0):
    """Loop gain T that gives the closed-loop gain -ratio T / (1 + T)."""
    magnitude = -gain / ratio
    if not 0 < magnitude < 1:
        raise ValueError(f"gain {gain} is not an inverting gain below {ratio}")
    return magnitude / (1 - magnitude)


def closed_loop_gain(loop, ratio=1.0):
    return -ratio * loop / (1 + loop)


class Curve:
    """Monotonic DC transfer from sampled points, with its inverse."""

    def __init__(self, inputs, outputs):
        inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
        if len(inputs) < 4 or np.any(np.diff(inputs) <= 0):
            raise ValueError("a transfer needs four or more rising input points")
        slopes = np.diff(outputs)
        if not (np.all(slopes > 0) or np.all(slopes < 0)):
            raise ValueError("the transfer is not monotonic")
        self.inputs, self.outputs = inputs, outputs
        self.spline = interpolate.CubicSpline(inputs, outputs)

    def __call__(self, value):
        value = np.asarray(value)
        if np.any(value < self.inputs[0] - 1e-9) or np.any(value > self.inputs[-1] + 1e-9):
            raise ValueError("input outside the simulated span")
        return self.spline(value)

    def slope(self, value=0.0):
        return float(self.spline(value, 1))


def inl_pct(transfer, low=-0.5, high=0.5, points=1001):
    """Largest deviation from the line through the span ends, over the output span, in %."""
    inputs = np.linspace(low, high, points)
    outputs = np.asarray(transfer(inputs), dtype=float)
    line = outputs[0] + (outputs[-1] - outputs[0]) * (inputs - low) / (high - low)
    span = abs(outputs[-1] - outputs[0])
    if span == 0:
        raise ValueError("the transfer has no span")
    return 100 * float(np.max(np.abs(outputs - line))) / span


def fit_read(cells, reads, degree=3):
    """Polynomial R(c) from the tracked cell voltage to the read-back value."""
    cells, reads = np.asarray(cells, dtype=float), np.asarray(reads, dtype=float)
    if len(cells) != len(reads) or len(cells) < degree + 1:
        raise ValueError(f"{len(cells)} reads cannot fit a degree {degree} read transfer")
    coefficients = np.polyfit(cells, reads, degree)
    residual = reads - np.polyval(coefficients, cells)
    gain = coefficients[-2]
    if not 0.5 < abs(gain) < 1.5:
        raise ValueError(f"read gain {gain:.3f}: the read does not return the cell")
    return coefficients, float(np.max(np.abs(residual)))


def aperture(transfer, curve, read, times, values, strobe, target, window=1.5e-9):
    """Delay after the strobe at which R(F(u)) equals the read of a sampled ramp."""
    grid, filtered = transfer.filter(times, values)

    def miss(delay):
        return float(np.polyval(read, curve(np.interp(strobe + delay, grid, filtered)))) - target

    low, high = -window, window
    if miss(low) * miss(high) > 0:
        raise ValueError("the ramp read lies outside the aperture window")
    return optimize.brentq(miss, low, high, xtol=1e-14)


def predict_reads(transfer, curve, read, delay, times, values, strobes):
    """Read of each cell sampled at the given strobe instants."""
    grid, filtered = transfer.filter(times, values)
    strobes = np.asarray(strobes, dtype=float) + delay
    if strobes.min() < grid[0] or strobes.max() > grid[-1]:
        raise ValueError("a sampling instant lies outside the input")
    return np.polyval(read, curve(np.interp(strobes, grid, filtered)))


def peak_error_pct(reads, predicted, baseline):
    """Peak read against peak predicted, over the predicted pulse amplitude, in %.

    The peak is the value farthest from the baseline read in the direction of
    the pulse, which the predicted reads show.
    """
    reads, predicted = np.asarray(reads, dtype=float), np.asarray(predicted, dtype=float)
    if reads.shape != predicted.shape or reads.size < 3:
        raise ValueError("reads and predictions do not match")
    direction = math.copysign(1.0, float(np.mean(predicted - baseline)))
    predicted_peak = float(np.max(direction * (predicted - baseline)))
    read_peak = float(np.max(direction * (reads - baseline)))
    if predicted_peak <= 0:
        raise ValueError("the predicted reads show no pulse")
    return 100 * abs(read_peak - predicted_peak) / predicted_peak


# pedestal and noise

def thermal_kt_c(capacitance, kelvin):
    """rms kT/C voltage of one capacitor, in V."""
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def reset_noise(bus_capacitance, cell_capacitance, kelvin):
    """rms differential output, in V, of the kT/C that each side of the read
    input bus keeps when the read reset opens. The read moves that charge onto
    the cell capacitor, so each side carries sqrt(kT C_bus) / C_cell."""
    if bus_capacitance <= 0 or cell_capacitance <= 0 or kelvin <= 0:
        raise ValueError("capacitances and temperature must be positive")
    return math.sqrt(2 * BOLTZMANN * kelvin * bus_capacitance) / cell_capacitance


def integrated_noise(frequency, density, duration, points=40000):
    """rms, in V, of noise of the one-sided density (V/sqrt(Hz)) averaged
    over duration, as a latch integrates its input pair's current: the
    density weighted by sinc^2(pi f duration), from the first to the last
    frequency. The density is taken as a power law between its points."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or not duration > 0:
        raise ValueError("frequency and density do not match, or the duration is not positive")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise ValueError("frequencies must rise from above zero and densities must be positive")
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), points)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    weighted = power * np.sinc(grid * duration) ** 2
    return math.sqrt(float(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(grid))))


def integrate_power(frequency, power):
    """Integral of a power spectral density over frequency, each segment taken
    as a power law between its ends, as ngspice integrates its noise."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.size < 2:
        raise ValueError("frequency and power do not match")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(power < 0):
        raise ValueError("frequencies must rise from above zero and powers must not be negative")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p1 == 0 or p2 == 0:
            total += (f2 - f1) * (p1 + p2) / 2
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def shaped_noise(transfer, white, pole=math.inf, corner=0.0, slope=1.0, low=1e3, high=1e11):
    """rms of the density white sqrt(1 + (corner/f)^slope) / sqrt(1 + (f/pole)^2)
    through H/H(0), from low to high, in V for white in V/sqrt(Hz)."""
    grid = np.logspace(math.log10(low), math.log10(high), 6000)
    power = white ** 2 * (1 + (corner / grid) ** slope) / (1 + (grid / pole) ** 2)
    power = power * np.abs(transfer.response(grid) / transfer.dc) ** 2
    return math.sqrt(integrate_power(grid, power))


def fit_noise_shape(frequency, density, transfer, high, flicker):
    """Fit of a density through H/H(0) in log, up to high.

    With flicker, the shape is white sqrt(1 + (corner/f)^slope) and the fit
    returns (white, corner, slope); without, it is white / sqrt(1 + (f/pole)^2)
    and the fit returns (white, pole). The last value returned is the largest
    error of the fit in dB.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    keep = frequency <= high
    if np.count_nonzero(keep) < 6 or np.any(density[keep] <= 0):
        raise ValueError("too few points or a density of zero to fit")
    f = frequency[keep]
    measured = np.log(density[keep] / np.abs(transfer.response(f) / transfer.dc))
    if flicker:
        start = [measured[-1], math.log(math.sqrt(f[0] * f[-1])), 1.0]
        shape = lambda x: x[0] + 0.5 * np.log1p((math.exp(x[1]) / f) ** x[2])
    else:
        fallen = np.flatnonzero(measured < measured[0] - math.log(2) / 2)
        start = [measured[0], math.log(f[fallen[0]] if fallen.size else f[-1])]
        shape = lambda x: x[0] - 0.5 * np.log1p((f / math.exp(x[1])) ** 2)
    fit = optimize.least_squares(lambda x: shape(x) - measured, start)
    if not fit.success:
        raise ValueError(f"the noise fit failed: {fit.message}")
    error = 20 / math.log(10) * float(np.max(np.abs(fit.fun)))
    if flicker:
        if not 0.5 < fit.x[2] < 2:
            raise ValueError(f"the flicker slope {fit.x[2]:.2f} is not near 1")
        return math.exp(fit.x[0]), math.exp(fit.x[1]), float(fit.x[2]), error
    return math.exp(fit.x[0]), math.exp(fit.x[1]), error


def cell_pedestals(rng, count, spread):
    """16 cell pedestals a line, of mean zero and rms exactly spread."""
    draw = rng.normal(size=(count, 16))
    draw -= draw.mean(axis=1, keepdims=True)
    return spread[:, None] * draw / np.sqrt(np.mean(draw ** 2, axis=1, keepdims=True))


def pedestal_trials(zeros, lsb_mv, noise_mv, pairs, trials, seed, offset_mv=0.0, residuals_mv=(0.0,),
                    samples=((0.0, 0.0),), half_step=0.5, carry=64):
    """Line pedestal (mV) after each of trials calibrations, one line each.

    Each line takes its zero in LSB from zeros in turn and draws the rest with
    the generator of seed: a comparator offset of rms offset_mv, a swap
    residual from residuals_mv with either sign, and a mismatch sample from
    samples, each a pair (DNL in LSB at the carry to code carry, rms cell
    spread in mV), with the DNL of either sign. Every decision reads a freshly
    written cell with noise of rms noise_mv. The pedestal is that of the
    mean of the 16 cells at the code found.
    """
    zeros = np.asarray(zeros, dtype=float)
    samples = np.asarray(samples, dtype=float).reshape(-1, 2)
    residuals_mv = np.asarray(residuals_mv, dtype=float)
    if lsb_mv <= 0 or noise_mv < 0 or offset_mv < 0 or zeros.size == 0 or trials < 1:
        raise ValueError("a step, noise or offset out of range, or no zero")
    rng = np.random.default_rng(seed)
    line_zeros = np.resize(zeros, trials)
    offsets = rng.normal(0.0, offset_mv, trials) / lsb_mv
    residuals = rng.choice(residuals_mv, trials) * rng.choice([-1.0, 1.0], trials) / lsb_mv
    chosen = samples[rng.integers(len(samples), size=trials)]
    steps = chosen[:, 0] * rng.choice([-1.0, 1.0], trials)
    cells = cell_pedestals(rng, trials, chosen[:, 1] / lsb_mv)
    noise = lambda count: rng.normal(0.0, noise_mv / lsb_mv, count)
    codes = trim.calibrate_lines(line_zeros, offsets, residuals, cells, steps, noise, pairs, half_step, carry)
    levels = codes + np.where(codes >= carry, steps, 0.0)
    return (levels - line_zeros) * lsb_mv
