"""Figures of the line testbenches, computed from the values that a deck records.

A deck writes records.txt in its run folder, one record a line: a name and
numbers. Reads are "read INDEX TIME VALUE", sampled inputs "sample INDEX TIME
VALUE", bits "bit NAME INDEX LEVEL", single values "value NAME NUMBER" and the
supply "supply VOLTS". Voltages are differential, in V.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


def load(path):
    reads, samples, bits, supply = {}, {}, {}, None
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "read" and len(fields) == 4:
                reads[int(fields[1])] = float(fields[3])
            elif fields[0] == "sample" and len(fields) == 4:
                samples[int(fields[1])] = float(fields[3])
            elif fields[0] == "bit" and len(fields) == 4:
                bits.setdefault(fields[1], {})[int(fields[2])] = float(fields[3])
            elif fields[0] == "supply" and len(fields) == 2:
                supply = float(fields[1])
            elif fields[0] == "value" and len(fields) == 3:
                values[fields[1]] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    if supply is not None and not supply > 0:
        raise ValueError(f"{path}: supply {supply} V")
    return reads, samples, bits, supply, values


def pick(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing values {missing}")
    picked = np.array([values[name] for name in names])
    if not np.all(np.isfinite(picked)) or np.any(np.abs(picked) >= 1e29):
        raise ValueError("a value is not a measured number")
    return picked


def series(records, count):
    missing = [index for index in range(count) if index not in records]
    if missing or len(records) != count:
        raise ValueError(f"expected records 0 to {count - 1}, missing {missing}, got {len(records)}")
    values = np.array([records[index] for index in range(count)])
    # the decks preset a measure to 1e30, so that value means it failed
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) >= 1e29):
        raise ValueError("a record is not a measured number")
    return values


def decode(levels, supply):
    """Unsigned integer from bit levels in volts, bit 0 first."""
    if supply is None:
        raise ValueError("bits need a supply record")
    levels = np.asarray(levels)
    if np.any(levels < -0.2) or np.any(levels > supply + 0.2):
        raise ValueError(f"bit levels {levels} lie outside the supply of {supply} V")
    code = 0
    for bit, level in enumerate(levels):
        code |= int(level > supply / 2) << bit
    return code


def line_error(reads, inputs):
    """Gain through zero and largest error (mV) of reads against inverted inputs."""
    expected = -np.asarray(inputs)
    reads = np.asarray(reads)
    gain = float(reads @ expected / (expected @ expected))
    if not 0.9 <= gain <= 1.1:
        raise ValueError(f"read-back gain {gain:.3f}: the line does not return its input")
    error = reads - gain * expected
    return gain, 1000 * float(np.max(np.abs(error)))


def mid_scale(values, trials, halves):
    """Pedestal at code 64 (V), code step (V) and half step over code step.

    A least-squares fit of decision reads, each on a freshly written cell,
    against the trial code and the half step that was on during the read.
    """
    values, trials, halves = (np.asarray(array, dtype=float) for array in (values, trials, halves))
    if not len(values) == len(trials) == len(halves) or len(values) < 6:
        raise ValueError(f"need six or more decisions, each with a code and a half step, got {len(values)}")
    terms = np.column_stack([np.ones_like(trials), trials - 64, halves])
    if np.linalg.matrix_rank(terms) < 3:
        raise ValueError("the trial codes and half steps do not separate pedestal, step and half step")
    (offset, step, half), *_ = np.linalg.lstsq(terms, values, rcond=None)
    if not step > 0:
        raise ValueError(f"code step {1000 * step:.3f} mV: the output does not rise with the code")
    residual = values - terms @ np.array([offset, step, half])
    return offset, step, half / step, float(np.sqrt(np.mean(residual ** 2)))


def pedestal(before, fast, slow):
    """Line pedestal figures in mV; before is the fitted pedestal at code 64 in V."""
    spread = lambda values: 1000 * float(np.sqrt(np.mean((values - values.mean()) ** 2)))
    return {
        "before_mv": 1000 * abs(float(before)),
        "fast_mv": 1000 * float(fast.mean()),
        "slow_mv": 1000 * float(slow.mean()),
        "after_mv": 1000 * max(abs(float(fast.mean())), abs(float(slow.mean()))),
        "spread_mv": max(spread(fast), spread(slow)),
        "cell0_fast_mv": 1000 * float(fast[0] - fast.mean()),
        "cell0_slow_mv": 1000 * float(slow[0] - slow.mean()),
    }


def readback(first, first_final, step_settled, step_final, second, zero, switched):
    """Settling errors (mV) of the first read after an idle and of a 1 V step.

    Each read is taken 60 ns after its strobe and at the end of a long read.
    second is the next read of the first cell, with no write between. switched
    are zero-input cells written in the fast range and read after it dropped.
    """
    step = step_settled - first
    if abs(abs(step) - 1.0) > 0.1:
        raise ValueError(f"the step between the two reads is {step:.3f} V, not 1 V")
    first_error = 1000 * abs(first - first_final)
    step_error = 1000 * abs(step_settled - step_final)
    return {
        "step_v": step,
        "first_read_err_mv": first_error,
        "step_err_mv": step_error,
        "reread_shift_mv": 1000 * (second - first),
        "offset_trim_mv": 1000 * abs(zero),
        "switch_after_mv": 1000 * abs(float(np.mean(switched))),
        "settle_err_mv": max(first_error, step_error),
    }


def line_figures(path):
    """Fast range first, then the slow range, each with its own gain fit."""
    reads, samples, bits, supply, _ = load(path)
    reads, samples = series(reads, 32), series(samples, 32)
    figures = {}
    for name, part in (("fast", slice(0, 16)), ("slow", slice(16, 32))):
        gain, error = line_error(reads[part], samples[part])
        figures[f"gain_{name}"] = gain
        figures[f"error_{name}_mv"] = error
        for result in ("code", "c0", "c1"):
            figures[f"{result}_{name}"] = decode(series(bits[f"{result}_{name}"], 7), supply)
    figures["error_mv"] = max(figures["error_fast_mv"], figures["error_slow_mv"])
    return figures


def pedestal_figures(path):
    reads, _, bits, supply, values = load(path)
    reads = series(reads, 32)
    before, step, half_ratio, residual = decision_fit(bits, values, supply)
    figures = {name: decode(series(bits[name], 7), supply)
               for name in ("c0_fast", "c1_fast", "code_fast", "c0_slow", "c1_slow", "code_slow")}
    figures.update(pedestal(before, reads[0:16], reads[16:32]))
    figures.update({"step_mv": 1000 * step, "half_ratio": half_ratio, "fit_residual_mv": 1000 * residual})
    return figures


def decision_fit(bits, values, supply):
    """The mid-scale fit of the 14 decision reads of a calibration."""
    decisions = pick(values, [f"decision{index}" for index in range(14)])
    trials = [decode(series(bits[f"trial{index}"], 7), supply) for index in range(14)]
    halves = [decode(series(bits[f"half{index}"], 1), supply) for index in range(14)]
    return mid_scale(decisions, trials, halves)


def readback_figures(path):
    reads, _, bits, supply, values = load(path)
    reads = series(reads, 10)
    figures = readback(*reads[0:6], reads[6:10])
    before, step, _, _ = decision_fit(bits, values, supply)
    figures["offset_code"] = decode(series(bits["code_fast"], 7), supply)
    figures["offset_zero_code"] = 64 - before / step
    return figures


def write_stb_figures(path):
    """Worse margin and peaking of the two ranges."""
    *_, values = load(path)
    dm = pick(values, ["pm_dm_fast_deg", "pm_dm_slow_deg"])
    cm = pick(values, ["pm_cm_fast_deg", "pm_cm_slow_deg"])
    peak = pick(values, ["peaking_fast_db", "peaking_slow_db"])
    return {"pm_dm_deg": float(dm.min()), "pm_cm_deg": float(cm.min()), "peaking_db": float(peak.max())}


def comparator_figures(path):
    """Slower decision of the two edges, and the offset left after the swap."""
    *_, values = load(path)
    decide = pick(values, ["decide_rise_ns", "decide_fall_ns"])
    trips = pick(values, ["trip_mv", "trip_swap_mv"])
    if trips[0] * trips[1] > 0 and min(abs(trips)) > 0.05:
        raise ValueError(f"trip points {trips} mV: the swap does not flip the offset")
    return {"offset_mv": float(trips[0]), "offset_swap_mv": float(trips[1]),
            "swap_residual_mv": float(abs(trips.sum()) / 2), "decide_ns": float(decide.max())}


BENCHES = {"line": line_figures, "pedestal": pedestal_figures, "readback": readback_figures,
           "write_stb": write_stb_figures, "comparator": comparator_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: figures.py {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = BENCHES[argv[1]](folder / "records.txt")
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            sys.exit(f"{name} is not a number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
