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


def calibrate_lines(zeros, offsets, residuals, cells, steps, noise, repeats=1, half_step=0.5, carry=64):
    """Final codes of many lines, one calibration each, as arrays over the lines.

    zeros, offsets and noise are as in calibrate, for each line. residuals is
    the part of each offset that the swap does not cancel: the comparator
    trips at offset + residual with swap 0 and at offset - residual with
    swap 1. cells holds each line's 16 cell pedestals against the line mean,
    and decision k of a calibration reads cell k mod 16. steps is the DNL of
    each line's DAC at the carry to code carry, so that the DAC level of code
    c is c + step for c >= carry. noise(count) gives one noise sample for each
    line.
    """
    zeros, offsets, residuals, steps = (np.asarray(value, dtype=float) for value in (zeros, offsets, residuals, steps))
    cells = np.asarray(cells, dtype=float)
    lines = zeros.shape[0]
    if cells.shape != (lines, 16) or any(value.shape != (lines,) for value in (offsets, residuals, steps)):
        raise ValueError("every input needs one value a line and 16 cells a line")
    total = np.zeros(lines, dtype=int)
    decision = 0
    for search_index in range(2 * repeats):
        swap = search_index % 2 == 1
        threshold = offsets - residuals if swap else offsets + residuals
        code = np.zeros(lines, dtype=int)
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            level = trial + np.where(trial >= carry, steps, 0.0)
            output = level - zeros - (0.0 if swap else half_step) + cells[:, decision % 16] + noise(lines)
            above = output >= -threshold if swap else output > threshold
            code = np.where(above, code, trial)
            decision += 1
        total += code
    return np.minimum(TOP, (total + repeats + repeats // 2) // (2 * repeats))
