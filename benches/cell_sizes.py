"""Switch sizings of the storage cell, outside sign-off (make cell-sizes).

The decks write "value NAME NUMBER" records. resistance.txt holds the bus
level and the resistance of W and of S (Ohm) at each level, and cells.txt the
time and the voltages of the A and B plates of each sample cell (V), both as
columns under a line of names.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import load, pick  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff/bonsam.limits.toml"

SEEDS = range(1, 9)
SAMPLES_PER_RUN = 8
LEVELS = np.round(np.arange(0.65, 1.15 + 1e-9, 0.025), 3)
VCM = 0.9
IDLE_CELLS = 15

# wiring of the drawn write bus, as in cell_write_path.sp
WIRE_FARAD = 132e-15
BUSES_FARAD = 34e-15
ACROSS_FARAD_PER_UM = 6.6e-15 / 20

# sample times of cells.txt: before smp falls, with W open, and with A driven again
BEFORE = 0.45e-9
OPEN = 1.75e-9
END = 3.8e-9
SETTLED = 3.5e-9
SETTLE_TOLERANCE = 2e-6

BUDGET_OHM = 300.0
BUDGET_UV = 70.0


@dataclass(frozen=True)
class Sizing:
    """Widths in um: S, its dummy, and the NMOS and PMOS of W."""
    switch: float
    dummy: float
    write_n: float
    write_p: float


SIZINGS = {
    "product": Sizing(10, 5, 20, 20),
    "attempt1": Sizing(20, 10, 40, 40),
    "attempt2": Sizing(30, 15, 40, 100),
    "attempt3": Sizing(30, 0, 40, 100),
    "attempt4": Sizing(10, 0, 20, 20),
}

SWITCHES = {"XMS1": "switch", "XMS2": "switch", "XMD1": "dummy", "XMD2": "dummy",
            "XMWN1": "write_n", "XMWN2": "write_n", "XMWP1": "write_p", "XMWP2": "write_p"}
# drivers scale with the switch they drive, MW2 with the NMOS of W and MW1 with its PMOS
DRIVERS = {"XMW2N": "write_n", "XMW2P": "write_n", "XMW1N": "write_p", "XMW1P": "write_p",
           "XMS1N": "switch", "XMS1P": "switch", "XMS2N": "switch", "XMS2P": "switch",
           "XMS3N": "switch", "XMS3P": "switch"}
BASE = {"switch": "XMS1", "dummy": "XMD1", "write_n": "XMWN1", "write_p": "XMWP1"}

WIDTH = re.compile(r"(?<=\sW=)([0-9.]+)(?=\s)")


def sized_cell(netlist, sizing):
    """The cell netlist with the widths of sizing; drivers scale with their switch."""
    lines = netlist.splitlines()
    first = {}
    for index, line in enumerate(lines):
        name = line.split(maxsplit=1)[0] if line.strip() else ""
        if name in SWITCHES or name in DRIVERS:
            if name in first:
                raise ValueError(f"{name} appears twice in the cell netlist")
            first[name] = index
    missing = sorted((set(SWITCHES) | set(DRIVERS)) - set(first))
    if missing:
        raise ValueError(f"the cell netlist lacks {missing}")

    def width(name):
        found = WIDTH.findall(lines[first[name]])
        if len(found) != 1:
            raise ValueError(f"cannot read the width of {name}")
        return float(found[0])

    base = {key: width(name) for key, name in BASE.items()}
    new = {name: getattr(sizing, key) for name, key in SWITCHES.items()}
    new.update({name: width(name) * getattr(sizing, key) / base[key] for name, key in DRIVERS.items()})
    dropped = set()
    for name, value in new.items():
        if value == 0 and SWITCHES.get(name) == "dummy":
            dropped.add(first[name])
        elif not value > 0:
            raise ValueError(f"{name} would be {value} um wide")
        else:
            lines[first[name]] = WIDTH.sub(f"{value:.6g}", lines[first[name]])

    # a dropped device takes its continuation lines with it
    kept, dropping = [], False
    for index, line in enumerate(lines):
        if index in dropped:
            dropping = True
        elif not line.startswith("+"):
            dropping = False
        if not dropping:
            kept.append(line)
    kept.append(f".param dummy_width={sizing.dummy:g}")
    return "\n".join(kept) + "\n"


def read_corners(path=LIMITS):
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    return {corner["name"]: corner for corner in corners}


def corner_header(corner, mismatch, seed=1):
    """Kit model includes for a corner of the limits file, as the sign-off header composes them."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, mismatch {int(mismatch)}",
             f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        if not (kit / name).is_file():
            raise FileNotFoundError(kit / name)
        lines.append(f".include {kit / name}")
    lines += [f".option seed={seed}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", f".param mismatch={int(mismatch)}"]
    return "\n".join(lines) + "\n"


def run_deck(deck, folder):
    """Runs ngspice in folder and returns its user CPU seconds."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if process.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:3] or process.returncode}")
    return usage.ru_utime


def read_table(path):
    """Columns of a file that wrdata wrote with one scale and vector names."""
    rows = Path(path).read_text().splitlines()
    if len(rows) < 3:
        raise ValueError(f"{path}: too few lines")
    names = rows[0].split()
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise ValueError(f"{path}: cannot read a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    return {name: data[:, column] for column, name in enumerate(names)}


def resistance(table):
    """Resistance of W at each level of the sweep, its worst, and S."""
    levels = np.round(table["v-sweep"], 3)
    if levels.shape != LEVELS.shape or np.any(levels != LEVELS):
        raise ValueError(f"levels {levels} are not the write swing {LEVELS[0]} to {LEVELS[-1]} V")
    write = table["write_ohm"]
    sample = table["sample_ohm"]
    if np.any(write <= 0) or np.any(sample <= 0):
        raise ValueError("a resistance is not positive")
    worst = int(np.argmax(write))
    return {"write_vcm_ohm": float(write[np.flatnonzero(levels == VCM)[0]]),
            "write_worst_ohm": float(write[worst]), "write_worst_level": float(levels[worst]),
            "sample_ohm": float(np.median(sample))}


def at(table, name, time):
    return float(np.interp(time, table["time"], table[name]))


def held_errors(table, cells):
    """Differential cell voltage (V) that the charge left on B moves at the read, one per cell.

    Also returns the charge on each B plate over Cs (V), common to both sides, and g.

    B holds its charge Q once S is off, and the read forces B to vcm, so the read value moves
    by -dQ/Cs. While A is driven, dQ/Cs = g dB - dA from before the edge, where g = 1 + Cb/Cs
    comes from the step of W closing again on a held B: g = dA/dB over that step.
    """
    if table["time"][-1] < END:
        raise ValueError(f"the run ends at {table['time'][-1]} s, before {END} s")
    plates = {}
    for cell in cells:
        for plate in ("ap", "an", "bp", "bn"):
            name = f"{cell}.{plate}"
            if name not in table:
                raise ValueError(f"no waveform of {name}")
            plates[cell, plate] = [at(table, name, time) for time in (BEFORE, OPEN, END, SETTLED)]

    steps_a, steps_b = [], []
    for cell in cells:
        for side in "pn":
            a, b = plates[cell, "a" + side], plates[cell, "b" + side]
            steps_a.append(a[2] - a[1])
            steps_b.append(b[2] - b[1])
    steps_a, steps_b = np.array(steps_a), np.array(steps_b)
    gain = float(steps_a @ steps_b / (steps_b @ steps_b))
    if not 1.0 < gain < 1.5:
        raise ValueError(f"plate step ratio {gain:.4f}: B does not follow A through the cell")

    errors, common = [], []
    for cell in cells:
        charges = {}
        for index in (2, 3):
            charges[index] = [gain * (plates[cell, "b" + side][index] - plates[cell, "b" + side][0])
                              - (plates[cell, "a" + side][index] - plates[cell, "a" + side][0])
                              for side in "pn"]
        moved = {index: charge[1] - charge[0] for index, charge in charges.items()}
        if abs(moved[2] - moved[3]) > SETTLE_TOLERANCE:
            raise ValueError(f"{cell} has not settled: {moved[3]:.3e} V then {moved[2]:.3e} V")
        errors.append(moved[2])
        common.append(sum(charges[2]) / 2)
    return np.array(errors), np.array(common), gain


def spread(errors):
    """Mean and rms about the mean (sample standard deviation)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("a spread needs two finite values at least")
    return float(errors.mean()), float(errors.std(ddof=1))


def sensitivities(errors, shifts):
    """Least-squares slope of the error against each device pair, and the rms left over.

    shifts maps a name to the difference of the threshold shifts of the p and n devices.
    """
    names = list(shifts)
    columns = [np.ones_like(errors)] + [np.asarray(shifts[name], dtype=float) for name in names]
    matrix = np.column_stack(columns)
    if matrix.shape[0] <= matrix.shape[1]:
        raise ValueError("too few samples for the fit")
    coefficients, *_ = np.linalg.lstsq(matrix, errors, rcond=None)
    residual = errors - matrix @ coefficients
    return dict(zip(names, map(float, coefficients[1:]))), float(residual.std(ddof=matrix.shape[1]))


def kit_mismatch(path=None):
    """Threshold mismatch coefficient of nfet_01v8_lvt (V um), as the kit's models scale it."""
    path = path or Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    found = re.findall(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*([0-9.eE+-]+)", Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: no single mismatch coefficient of nfet_01v8_lvt")
    return float(found[0])


def device_length(netlist, name):
    for line in netlist.splitlines():
        if line.split(maxsplit=1)[:1] == [name]:
            found = re.findall(r"\sL=([0-9.]+)\s", line)
            if len(found) == 1:
                return float(found[0])
    raise ValueError(f"cannot read the length of {name}")


def pole_hz(ohm, farad):
    return 1.0 / (2 * math.pi * ohm * farad)


def write_inputs(folder, corner, sizing, cell_text, mismatch, seed=1, source=""):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("records.txt", "resistance.txt", "cells.txt", "run.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / "corner.spice").write_text(corner_header(corner, mismatch, seed))
    (folder / "cell.spice").write_text(cell_text)
    (folder / "buffer.spice").write_text(f".include {ROOT / 'build/xschem/bonsam_wbuf.spice'}\n")
    across = ACROSS_FARAD_PER_UM * max(sizing.write_n, sizing.write_p)
    (folder / "source.spice").write_text(f".param cacross={across:.4g}\n{source}")


def study(name, sizing, corners, corner_name, path_corners, out, cpu):
    cell_text = sized_cell((ROOT / "build/xschem/bonsam_cell.spice").read_text(), sizing)
    corner = corners[corner_name]
    figures = {}

    for path_corner in path_corners:
        folder = out / name / f"path_{path_corner}"
        write_inputs(folder, corners[path_corner], sizing, cell_text, mismatch=False)
        cpu.setdefault(f"cell_write_path {path_corner}", []).append(
            run_deck(BENCHES / "cell_write_path.sp", folder))
        values = load(folder / "records.txt")[4]
        fast, slow, output = pick(values, ["fast_hz", "slow_hz", "output_ohm"])
        if not fast > 0 or not slow > 0 or not output > 0:
            raise ValueError(f"{folder}: bandwidth {fast} and {slow} Hz, output resistance {output} Ohm")
        figures[f"fast_{path_corner}_mhz"] = fast / 1e6
        figures[f"slow_{path_corner}_mhz"] = slow / 1e6
        if path_corner == corner_name:
            figures["source_ohm"] = float(output)

    folder = out / name / "nominal"
    write_inputs(folder, corner, sizing, cell_text, mismatch=False)
    cpu.setdefault(f"cell_switches {corner_name}", []).append(
        run_deck(BENCHES / "cell_switches.sp", folder))
    figures.update(resistance(read_table(folder / "resistance.txt")))
    values = load(folder / "records.txt")[4]
    cell, idle = pick(values, ["cell_farad", "idle_farad"])
    devices = ("xms1", "xms2", "xmd1", "xmd2") if sizing.dummy > 0 else ("xms1", "xms2")
    nominal = dict(zip(devices, pick(values, [f"nominal_{device}" for device in devices])))
    across = ACROSS_FARAD_PER_UM * max(sizing.write_n, sizing.write_p)
    bus = WIRE_FARAD + IDLE_CELLS * (idle + across)
    figures.update(cell_ff=cell * 1e15, idle_ff=idle * 1e15, bus_ff=bus * 1e15)
    figures["total_ohm"] = figures["write_worst_ohm"] + figures["sample_ohm"]
    figures["cell_pole_mhz"] = pole_hz(figures["total_ohm"], cell) / 1e6

    source = (f".param rsource={figures['source_ohm']:.4g} cbus={bus:.4g} "
              f"cbuses={BUSES_FARAD:.4g}\n")
    folders = []
    for seed in SEEDS:
        folder = out / name / f"seed{seed}"
        write_inputs(folder, corner, sizing, cell_text, mismatch=True, seed=seed, source=source)
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        seconds = list(pool.map(lambda folder: run_deck(BENCHES / "cell_charge.sp", folder), folders))
    cpu.setdefault(f"cell_charge {corner_name}", []).extend(seconds)

    pairs = {"switch": ("xms1", "xms2"), "dummy": ("xmd1", "xmd2")}
    pairs = {key: devices for key, devices in pairs.items() if devices[0] in nominal}
    errors, common, gains, shifts = [], [], [], {key: [] for key in pairs}
    cells = [f"xs{index}" for index in range(SAMPLES_PER_RUN)]
    for folder in folders:
        values = load(folder / "records.txt")[4]
        if pick(values, ["samples"])[0] != SAMPLES_PER_RUN:
            raise ValueError(f"{folder}: the deck holds another number of samples")
        run_errors, run_common, gain = held_errors(read_table(folder / "cells.txt"), cells)
        errors.extend(run_errors)
        common.extend(run_common)
        gains.append(gain)
        for cell in cells:
            shift = {device: pick(values, [f"{cell}_{device}"])[0] - nominal[device] for device in nominal}
            for key, (p_device, n_device) in pairs.items():
                shifts[key].append(shift[p_device] - shift[n_device])
    errors = np.array(errors)
    mean, rms = spread(errors)
    figures.update(samples=errors.size, mean_uv=1e6 * mean, spread_uv=1e6 * rms,
                   common_mv=1e3 * float(np.mean(common)), plate_ratio=float(np.mean(gains)))

    # each pair's share at the kit's own mismatch, free of the sampling error of 64 cells
    slopes, rest = sensitivities(errors, shifts)
    mismatch = kit_mismatch()
    expected = rest ** 2
    for key, slope in slopes.items():
        area = getattr(sizing, key) * device_length(cell_text, pairs[key][0].upper())
        share = abs(slope) * mismatch * math.sqrt(2 / area)
        figures[f"{key}_uv_per_mv"] = 1e3 * slope
        figures[f"{key}_share_uv"] = 1e6 * share
        expected += share ** 2
    figures["rest_uv"] = 1e6 * rest
    figures["expected_uv"] = 1e6 * math.sqrt(expected)
    figures["meets"] = int(figures["total_ohm"] <= BUDGET_OHM and figures["spread_uv"] <= BUDGET_UV)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--path-corner", action="append", default=None,
                        help="corners of the write-path run beside --corner (default ss_hot)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/cellsizes")
    parser.add_argument("sizings", nargs="*", default=list(SIZINGS))
    arguments = parser.parse_args(argv)

    corners = read_corners()
    path_corners = [arguments.corner] + [name for name in (arguments.path_corner or ["ss_hot"])
                                         if name != arguments.corner]
    for name in [arguments.corner] + path_corners:
        if name not in corners:
            sys.exit(f"unknown corner {name}")
    unknown = [name for name in arguments.sizings if name not in SIZINGS]
    if unknown:
        sys.exit(f"unknown sizings {unknown}")

    out = arguments.out / arguments.corner
    cpu = {}
    lines = []
    for name in arguments.sizings:
        figures = study(name, SIZINGS[name], corners, arguments.corner, path_corners, out, cpu)
        lines.append(f"sizing {name} {SIZINGS[name]}")
        lines += [f"  {key} = {value:.6g}" for key, value in figures.items()]
    for key, seconds in cpu.items():
        lines.append(f"cpu {key}: {len(seconds)} runs, {sum(seconds):.1f} s user, "
                     f"{max(seconds):.1f} s the longest")
    lines.append(f"cpu total: {sum(sum(seconds) for seconds in cpu.values()):.1f} s user")
    text = "\n".join(lines) + "\n"
    (out / "results.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
