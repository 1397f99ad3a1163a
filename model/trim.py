"""Trim search arithmetic: two swapped successive-approximation searches.

Codes and voltages are in LSB of the trim DAC. The output of a read at code c
is y = c - x - h * half + n, where x is the true zero, h = +0.5 for a half step
against the code, and n the noise frozen into the cell by its last write.
The comparator adds its offset v: at swap = 0 it reports y > v, at swap = 1
it reports -y > v.
"""

import numpy as np

BITS = 7
TOP = (1 << BITS) - 1


def search(zero, offset, swap, half_step, noise):
    """One search; noise() gives the sample seen by each decision."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        output = trial - zero - half_step + noise()
        above = (-output > offset) if swap else (output > offset)
        if swap:
            above = not above
        if not above:
            code = trial
    return code


def calibrate(zero, offset, repeats=1, half_sign=1.0, noise=lambda: 0.0):
    """Final code of a calibration of repeats search pairs."""
    total = 0
    for _ in range(repeats):
        total += search(zero, offset, False, 0.5 * half_sign, noise)
        total += search(zero, offset, True, 0.0, noise)
    return min(TOP, (total + repeats + repeats // 2) // (2 * repeats))


def residuals(zeros, offsets, repeats=1, half_sign=1.0):
    """Noiseless residual code - zero over a grid of zeros and offsets."""
    return np.array([[calibrate(z, v, repeats, half_sign) - z for v in offsets] for z in zeros])


def noisy_residuals(zero, offset, sigma, repeats, trials, frozen, seed):
    """Residuals with write noise of sigma LSB rms.

    frozen: one noise sample is written once and seen by every decision of
    the calibration; otherwise every decision reads a freshly written cell.
    """
    rng = np.random.default_rng(seed)
    result = np.empty(trials)
    for trial in range(trials):
        if frozen:
            sample = rng.normal(0.0, sigma)
            noise = lambda: sample
        else:
            noise = lambda: rng.normal(0.0, sigma)
        result[trial] = calibrate(zero, offset, repeats, 1.0, noise) - zero
    return result
