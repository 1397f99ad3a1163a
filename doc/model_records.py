"""Write doc/model_records.rst from the model bench and the noise bench of one sign-off run.

Usage: python3 doc/model_records.py RUN_NAME [SPEC_FOLDER] [OUTPUT]

SPEC_FOLDER holds model/CORNER/command.log and noise/CORNER_temp_85/run.log
as signoff leaves them (default build/signoff/bonsam/spec).
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import line  # noqa: E402
import spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MODEL_VALUES = ["inl_fast_pct", "inl_slow_pct", "gain_fast", "gain_slow", "lsb_mv"]
NOISE_VALUES = ["write_uv", "read_uv", "reset_uv", "total_uv"]

CELL_CAPACITANCE = 0.5e-12
NOISE_KELVIN = 273.15 + 85

# zeros spread evenly over one code step, each calibrated TRIALS times
ZEROS = 64 + np.arange(20) / 20
TRIALS = 500
OFFSETS_MV = (0.0, 5.0)
PAIRS = (4, 1)
SEED = 1


def model_values(spec, corner):
    return spice.read_values(Path(spec) / "model" / corner / "command.log", MODEL_VALUES)


def noise_values(spec, corner):
    folders = sorted((Path(spec) / "noise").glob(f"{corner}_temp_*"))
    if len(folders) != 1:
        raise ValueError(f"{spec}: expected one noise run at {corner}, found {len(folders)}")
    return spice.read_values(folders[0] / "run.log", NOISE_VALUES)


def pedestal(lsb_mv, noise_uv, offset_mv, pairs):
    """Residual pedestal in mV over calibrations of every zero in ZEROS."""
    sigma = noise_uv / 1000 / lsb_mv
    offset = offset_mv / lsb_mv
    runs = [line.pedestal_trials(zero, lsb_mv, offset, sigma, pairs, TRIALS, SEED + index)
            for index, zero in enumerate(ZEROS)]
    return np.concatenate(runs)


def noise_budget(noise):
    """Rows of the noise budget in uV rms: (term, value, source)."""
    switch = 1e6 * math.sqrt(2) * line.thermal_kt_c(CELL_CAPACITANCE, NOISE_KELVIN)
    path = math.sqrt(max(noise["write_uv"] ** 2 - switch ** 2, 0.0))
    return [
        ("write resistors and OTA, not separated", path, "noise bench write_uv less the switch kT/C"),
        ("switch kT/C", switch, "model, 2kT/C of two 0.5 pF capacitors"),
        ("readout", noise["read_uv"], "noise bench read_uv"),
        ("read reset kT/C", noise["reset_uv"], "noise bench reset_uv"),
        ("total", noise["total_uv"], "noise bench total_uv"),
    ]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def records(run, spec):
    spec = Path(spec)
    model = {corner: model_values(spec, corner) for corner in CORNERS}
    noise = {corner: noise_values(spec, corner) for corner in CORNERS}
    text = [
        "Model records",
        "=============",
        "",
        "These records are too long for CI and come from the model of the line",
        "(model/line.py and model/trim.py), with the parameters that the model bench",
        f"printed at each corner in the {run}. Every figure below is a model figure.",
        "The noise bench of the same run supplies the noise that the model has no",
        "block run for, and each such input is named where it is used.",
        "This file is written by doc/model_records.py (make model-records).",
        "",
        "INL over the 1 V span",
        "---------------------",
        "",
        "The INL is that of the read of a written cell over the input from -0.5 V",
        "to 0.5 V, through the DC transfer of each range and the read transfer.",
        "",
    ]
    rows = [[corner, f"{model[corner]['inl_fast_pct']:.4f}", f"{model[corner]['inl_slow_pct']:.4f}",
             f"{model[corner]['gain_fast']:.4f}", f"{model[corner]['gain_slow']:.4f}",
             f"model bench, {corner}"] for corner in CORNERS]
    text += table(["Corner", "INL fast, %", "INL slow, %", "Write gain fast", "Write gain slow", "Source"], rows)

    text += [
        "Pedestal over repeated calibrations",
        "-----------------------------------",
        "",
        "Each calibration runs the search arithmetic of the trim logic on a zero",
        f"at one of {len(ZEROS)} points spread evenly over one code step, {TRIALS} times a point",
        f"(seed {SEED}), with the product's four search pairs and with the one pair",
        "that the transistor benches use. Every decision reads a freshly written",
        "cell, so it sees a new noise sample. The model bench has no block run of the",
        "write noise density, so the rms noise of each decision is the noise bench's",
        "total at that corner (at 85 C, an estimate from .noise), used as an input.",
        "The code step is the model bench's lsb_mv. The comparator offset is 0 or",
        "5 mV. DNL, mismatch and the cell-to-cell spread are not in these figures.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for pairs in PAIRS:
            for offset in OFFSETS_MV:
                residual = pedestal(model[corner]["lsb_mv"], noise[corner]["total_uv"], offset, pairs)
                size = np.abs(residual)
                rows.append([corner, str(pairs), f"{offset:g}", f"{np.mean(residual):.3f}",
                             f"{np.sqrt(np.mean(residual ** 2)):.3f}", f"{np.percentile(size, 99.9):.3f}",
                             f"{np.max(size):.3f}", f"{100 * np.mean(size > 0.6):.2f}"])
    text += table(["Corner", "Pairs", "Offset, mV", "Mean, mV", "Rms, mV", "99.9 %, mV",
                   "Largest, mV", "Above 0.6 mV, %"], rows)

    text += [
        "Noise budget",
        "------------",
        "",
        "The budget is at 85 C in the fast range. The switch kT/C is computed by the",
        "model. The write resistors and the OTA are not separated, because the model",
        "bench has no block run of the write noise density, and their sum is the",
        "noise bench's write-path figure less the switch kT/C. The readout and read",
        "reset terms are the noise bench's own.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for term, value, source in noise_budget(noise[corner]):
            rows.append([corner, term, f"{value:.0f}", f"{source}, {corner} at 85 C"])
    text += table(["Corner", "Term", "uV rms", "Source"], rows)
    return "\n".join(text).rstrip() + "\n"


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    spec = sys.argv[2] if len(sys.argv) > 2 else "build/signoff/bonsam/spec"
    output = Path(sys.argv[3] if len(sys.argv) > 3 else ROOT / "doc/model_records.rst")
    output.write_text(records(sys.argv[1], spec))


if __name__ == "__main__":
    main()
