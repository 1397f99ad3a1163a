"""Figures of the write buffer DC and range-change testbenches.

write_dc records "point RANGE STEP VIN VCELL BRANCH_P BRANCH_N SINK_P SINK_N PAIR_P
PAIR_N" for each operating point: RANGE 1 fast or 0 slow, STEP the differential
source level, VIN the differential input at the buffer pins and VCELL the
differential cell 0 voltage (V), the folding-branch current, the current that
the output sinks and the input pair current on each side (A). range_settle records "value NAME NUMBER" with the
stored differential value of each cell (V), named DIRECTION_CELL.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import load, pick  # noqa: E402

STEPS = (-0.5, -0.45, -0.05, 0.0, 0.05, 0.45, 0.5)
RANGES = {1: "fast", 0: "slow"}
DIRECTIONS = ("to_slow", "to_fast")
CELLS = 16
SLOT_NS = 16
FIRST_NS = 15
LIMIT_MV = 0.05


def read_points(path):
    """Operating points of each range, keyed by range name and source step."""
    points = {name: {} for name in RANGES.values()}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "supply":
            continue
        try:
            if fields[0] != "point" or len(fields) != 11:
                raise ValueError
            name = RANGES[int(fields[1])]
            values = np.array([float(field) for field in fields[3:]])
            step = round(float(fields[2]), 3)
        except (ValueError, KeyError):
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not np.all(np.isfinite(values)) or np.any(np.abs(values) >= 1e29):
            raise ValueError(f"{path}:{number}: a value is not a measured number")
        points[name][step] = values
    for name, table in points.items():
        missing = [step for step in STEPS if step not in table]
        if missing:
            raise ValueError(f"{path}: {name} range lacks the points at {missing} V")
    return points


def transfer(table):
    """Gain, its change at the span ends, branch ratio and loop gain of one range.

    table maps each source step to (vin, vcell, branch_p, branch_n, sink_p, sink_n,
    pair_p, pair_n).
    The gain is the slope between the points 50 mV either side of the middle, and
    the end gains are the slopes over the last 50 mV of each end.
    """
    def slope(low, high):
        rise = table[high][1] - table[low][1]
        run = table[high][0] - table[low][0]
        if run <= 0:
            raise ValueError(f"input does not rise from {low} V to {high} V")
        return rise / run

    gain = slope(-0.05, 0.05)
    if not -1.0 < gain < 0.0:
        raise ValueError(f"gain {gain:.4f}: the buffer does not invert its input")
    ends = np.array([slope(-0.5, -0.45), slope(0.45, 0.5)]) / gain - 1
    change = float(ends[np.argmax(np.abs(ends))])

    rows = np.array([table[step] for step in STEPS])
    branch = float(rows[:, 2:4].min())
    sink = float(rows[:, 4:6].max())
    if sink <= 0:
        raise ValueError("no output sinks current at the span ends")
    pair = rows[:, 6:8]
    if np.any(pair <= 0):
        raise ValueError("an input transistor carries no current")
    steer = np.abs(pair[:, 0] - pair[:, 1]) / pair.sum(axis=1)
    return {"gain": gain, "gain_change_pct": 100 * change,
            "branch_ratio": branch / sink, "branch_ua": 1e6 * branch, "sink_ua": 1e6 * sink,
            "effective_loop_gain": -gain / (1 + gain), "steer_pct": 100 * float(steer.max())}


def write_dc_figures(path):
    figures = {}
    for name, table in read_points(path).items():
        for key, value in transfer(table).items():
            figures[f"{key}_{name}"] = value
    figures["branch_ratio"] = min(figures["branch_ratio_fast"], figures["branch_ratio_slow"])
    return figures


def settle(stored):
    """Difference (mV) of each earlier cell from the last one, written after a range change."""
    stored = np.asarray(stored, dtype=float)
    if stored.shape != (CELLS,):
        raise ValueError(f"expected {CELLS} cells, got {stored.shape}")
    return 1000 * (stored[:-1] - stored[-1])


def settle_delay(errors):
    """First sampling delay (ns) from which every later cell is within LIMIT_MV of the last."""
    outside = np.flatnonzero(np.abs(errors) > LIMIT_MV)
    first = outside[-1] + 1 if outside.size else 0
    return FIRST_NS + SLOT_NS * first


def range_settle_figures(path):
    """Worse direction of the cell differences, all cells and those from the second slot on."""
    *_, values = load(path)
    errors = {direction: settle(pick(values, [f"{direction}_{cell}" for cell in range(CELLS)]))
              for direction in DIRECTIONS}
    figures = {}
    for direction, error in errors.items():
        figures[f"{direction}_mv"] = float(np.max(np.abs(error)))
        figures[f"{direction}_first_mv"] = float(error[0])
    both = np.array(list(errors.values()))
    figures["settle_mv"] = float(np.max(np.abs(both)))
    figures["held_mv"] = float(np.max(np.abs(both[:, 1:])))
    figures["settle_delay_ns"] = float(max(settle_delay(error) for error in both))
    return figures


BENCHES = {"write_dc": write_dc_figures, "range_settle": range_settle_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: write_figures.py {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = BENCHES[argv[1]](folder / "records.txt")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
