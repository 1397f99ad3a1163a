"""Write doc/model_records.rst from the model bench, the noise bench and the
mismatch rows of one sign-off run.

Usage: python3 doc/model_records.py RUN_NAME [SPEC_FOLDER] [OUTPUT]

SPEC_FOLDER holds model/CORNER/command.log, noise/CORNER_temp_85/run.log and
values.csv as signoff leaves them (default build/signoff/bonsam/spec).
"""

import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import line  # noqa: E402
import spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MODEL_VALUES = ["inl_fast_pct", "inl_slow_pct", "gain_fast", "gain_slow", "lsb_mv", "noise_temp_c",
                "noise_res_nv", "noise_res_pole_mhz", "noise_ota_nv", "noise_ota_corner_mhz", "noise_ota_slope",
                "write_res_uv", "write_ota_uv", "switch_ktc_uv", "run_res_uv", "run_ota_uv", "run_switch_uv",
                "run_rest_uv"]
NOISE_VALUES = ["write_uv", "read_uv", "reset_uv", "total_uv"]

# zeros spread evenly over the code steps either side of the 63/64 carry,
# each line calibrated once with its own draw of every other input
CARRY = 64
ZEROS = CARRY - 1 + np.arange(40) / 20
TRIALS = 100000
PAIRS = (4, 1)
SEED = 1
LIMIT_MV = 0.6


def model_values(spec, corner):
    return spice.read_values(Path(spec) / "model" / corner / "command.log", MODEL_VALUES)


def noise_values(spec, corner):
    folders = sorted((Path(spec) / "noise").glob(f"{corner}_temp_*"))
    if len(folders) != 1:
        raise ValueError(f"{spec}: expected one noise run at {corner}, found {len(folders)}")
    return spice.read_values(folders[0] / "run.log", NOISE_VALUES)


def read_table(path):
    """Rows of values.csv as (row, where) -> value."""
    table = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for entry in reader:
            key = (entry["row"], entry["where"])
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: cannot read {entry}") from None
            if not math.isfinite(value) or key in table:
                raise ValueError(f"{path}: {key} is not a number or is given twice")
            table[key] = value
    return table


def samples(table, row, corner):
    """Values of a row on each mismatch sample at one corner, by sample number."""
    found = {}
    for (name, where), value in table.items():
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)
        if name == row and match:
            found[int(match.group(1))] = value
    return found


def mismatch_inputs(table, corner):
    """Inputs of the pedestal records at one corner, each with its source.

    Returns a dict of the half step, comparator offset sigma, swap residuals
    and the (DNL, cell spread) pairs of each mismatch sample, and one of the
    source of each.
    """
    spread = samples(table, "cell_spread", corner)
    if not spread:
        raise ValueError(f"values.csv: no cell_spread samples at {corner}")
    dnl = samples(table, "trim_dnl", corner)
    dnl_source = f"trim_dnl, {corner}, each sample"
    if not dnl:
        held = [name for name in CORNERS if samples(table, "trim_dnl", name)]
        if not held:
            raise ValueError("values.csv: no trim_dnl samples at any corner")
        per_corner = [samples(table, "trim_dnl", name) for name in held]
        dnl = {number: max(values[number] for values in per_corner) for number in per_corner[0]
               if all(number in values for values in per_corner)}
        dnl_source = f"trim_dnl, larger of the {' and '.join(held)} figures of each sample, as the row has no {corner} samples"
    if set(dnl) != set(spread):
        raise ValueError(f"values.csv: trim_dnl samples {sorted(dnl)} and cell_spread samples {sorted(spread)} differ")
    offsets = [value for (name, where), value in table.items()
               if name == "comparator_offset" and re.fullmatch(r"\w+, sigma of \d+ samples", where)]
    residuals = samples(table, "comparator_swap", "tt")
    half = table.get(("trim_half_step", corner))
    if len(offsets) != 1 or not residuals or half is None:
        raise ValueError(f"values.csv: comparator_offset, comparator_swap or trim_half_step at {corner} is missing")
    inputs = {"half_step": -half, "offset_mv": offsets[0], "residuals_mv": sorted(residuals.values()),
              "samples": [(dnl[number], spread[number]) for number in sorted(spread)]}
    sources = {"half_step": f"trim_half_step, {corner}", "offset_mv": "comparator_offset, sigma over the tt samples",
               "residuals_mv": "comparator_swap, each tt sample", "dnl": dnl_source,
               "spread": f"cell_spread, {corner}, each sample"}
    return inputs, sources


def decision_noise(model, noise):
    """Rms noise of each decision in uV: the model's write terms at the corner's
    temperature with the readout and read reset terms of the noise bench."""
    return math.sqrt(model["write_res_uv"] ** 2 + model["write_ota_uv"] ** 2 + model["switch_ktc_uv"] ** 2
                     + noise["read_uv"] ** 2 + noise["reset_uv"] ** 2)


def pedestal(lsb_mv, noise_uv, pairs, inputs=None):
    """Line pedestal in mV over TRIALS calibrations, with the inputs of
    mismatch_inputs, or with quantisation and noise alone."""
    if inputs is None:
        return line.pedestal_trials(ZEROS, lsb_mv, noise_uv / 1000, pairs, TRIALS, SEED, carry=CARRY)
    return line.pedestal_trials(ZEROS, lsb_mv, noise_uv / 1000, pairs, TRIALS, SEED, inputs["offset_mv"],
                                inputs["residuals_mv"], inputs["samples"], inputs["half_step"], CARRY)


def statistics(residual):
    size = np.abs(residual)
    return [f"{np.mean(residual):.3f}", f"{np.sqrt(np.mean(residual ** 2)):.3f}",
            f"{np.percentile(size, 99.9):.3f}", f"{np.max(size):.3f}", f"{100 * np.mean(size > LIMIT_MV):.2f}"]


def noise_budget(model, noise):
    """Rows of the noise budget in uV rms: (term, model, noise run, source)."""
    total = decision_noise(model, noise)
    return [
        ("write resistors", model["write_res_uv"], model["run_res_uv"], "model bench, block run"),
        ("OTA", model["write_ota_uv"], model["run_ota_uv"], "model bench, block run"),
        ("switch kT/C", model["switch_ktc_uv"], model["run_switch_uv"], "model, 2kT/C of two 0.5 pF capacitors"),
        ("readout", noise["read_uv"], None, "noise bench read_uv at 85 C, no block run"),
        ("read reset kT/C", noise["reset_uv"], None, "noise bench reset_uv at 85 C, no block run"),
        ("total", total, None, "model, root sum of squares"),
    ]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def spread_text(values, digits):
    return f"{min(values):.{digits}f} to {max(values):.{digits}f}"


def records(run, spec):
    spec = Path(spec)
    model = {corner: model_values(spec, corner) for corner in CORNERS}
    noise = {corner: noise_values(spec, corner) for corner in CORNERS}
    values = read_table(spec / "values.csv")
    mismatch = {corner: mismatch_inputs(values, corner) for corner in CORNERS}
    introduction = (
        "These records are too long for CI. They come from the model of the line (model/line.py and "
        "model/trim.py) with the parameters that the model bench printed at each corner, and from the noise "
        "bench and the mismatch rows of the run for the inputs that the model bench does not measure, each "
        f"named where it is used. Every figure below is a model figure. The run is the {run}. This file is "
        "written by doc/model_records.py (make model-records).")
    text = ["Model records", "=============", "", *textwrap.wrap(introduction, 78), "",
            "INL over the 1 V span",
            "---------------------",
            "",
            "The INL is that of the read of a written cell over the input from -0.5 V",
            "to 0.5 V, through the DC transfer of each range and the read transfer.",
            ""]
    rows = [[corner, f"{model[corner]['inl_fast_pct']:.4f}", f"{model[corner]['inl_slow_pct']:.4f}",
             f"{model[corner]['gain_fast']:.4f}", f"{model[corner]['gain_slow']:.4f}",
             f"model bench, {corner}"] for corner in CORNERS]
    text += table(["Corner", "INL fast, %", "INL slow, %", "Write gain fast", "Write gain slow", "Source"], rows)

    text += [
        "Noise",
        "-----",
        "",
        "The model bench runs a noise analysis of the line with cell 0 tracking in",
        "the fast range, at the corner and its temperature, and splits the density",
        "at the cell into its device parts. The model fits the write resistors as",
        "a white density behind one pole and the OTA as a white density with a",
        "flicker part, both through the fitted write path, and integrates each from",
        "1 kHz. The parameters of the fits are below.",
        "",
    ]
    rows = [[corner, f"{model[corner]['noise_temp_c']:g}", f"{model[corner]['noise_res_nv']:.2f}",
             f"{model[corner]['noise_res_pole_mhz']:.1f}", f"{model[corner]['noise_ota_nv']:.2f}",
             f"{model[corner]['noise_ota_corner_mhz']:.2f}", f"{model[corner]['noise_ota_slope']:.2f}"]
            for corner in CORNERS]
    text += table(["Corner", "Temperature, C", "Resistors, nV/rtHz", "Resistor pole, MHz", "OTA white, nV/rtHz",
                   "Flicker corner, MHz", "Flicker slope"], rows)
    text += [
        "The budget below gives each term of the model at the cell and, beside",
        "it, the integral of the same devices' part in the bench's noise run from",
        "1 kHz to 20 GHz. The switch kT/C of the model is 2kT/C of the two 0.5 pF",
        "capacitors, and the run's figure beside it is the part of the cell 0",
        "switches alone. The readout and read reset terms have no block run in the",
        "model bench, so the budget takes them from the noise bench of the same run",
        "at 85 C, as its read_uv and reset_uv. The total is therefore conservative",
        "at the corners below 85 C. The noise bench's own total at 85 C is given",
        "for comparison.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for term, value, run_value, source in noise_budget(model[corner], noise[corner]):
            rows.append([corner, term, f"{value:.0f}", "" if run_value is None else f"{run_value:.0f}", source])
        rows.append([corner, "noise bench total at 85 C", f"{noise[corner]['total_uv']:.0f}", "",
                     "noise bench total_uv, transistors"])
    text += table(["Corner", "Term", "uV rms", "Noise run, uV rms", "Source"], rows)

    text += [
        "Pedestal over repeated calibrations",
        "-----------------------------------",
        "",
        "Each calibration runs the search arithmetic of the trim logic on one line,",
        "with the product's four search pairs and with the one pair that the",
        f"transistor benches use. The line's zero takes each of {len(ZEROS)} points spread evenly",
        f"over the code steps either side of the {CARRY - 1}/{CARRY} carry in turn, which is",
        "where the carry DNL acts. Every other input is drawn again for each line,",
        f"{TRIALS} lines a row, from a generator of seed {SEED}:",
        "",
        "- The noise of each decision has the rms of the table below, which is the",
        "  total of the noise budget, and is drawn afresh for every decision, because",
        "  each decision reads a cell written just before it.",
        "- The comparator offset is normal with the sigma of the comparator_offset",
        "  row. The part of it that the swap leaves is one of the comparator_swap",
        "  figures of the tt samples, with either sign.",
        "- A mismatch sample of the corner gives the major-carry DNL of the trim_dnl",
        "  row, with either sign, placed at the carry, and the cell spread of the",
        "  cell_spread row. The 16 cell pedestals of the line are drawn with exactly",
        "  that rms about their mean.",
        "",
        "Decision k of a calibration reads cell k mod 16, as the trim sequence does,",
        "so each search sees the pedestal of the cells it reads, and the residual is",
        "that of the mean of the 16 cells at the code found. The half step is the",
        "trim_half_step figure of the corner, and the code step is the model bench's",
        "lsb_mv. The comparator's own noise is not in these figures, because no bench",
        "measures it. The inputs of each corner are below (values.csv is the run's",
        "table of every row's figures).",
        "",
    ]
    rows = []
    for corner in CORNERS:
        inputs, sources = mismatch[corner]
        rows += [
            [corner, "code step", f"{model[corner]['lsb_mv']:.4f} mV", "model bench lsb_mv"],
            [corner, "noise of a decision", f"{decision_noise(model[corner], noise[corner]):.0f} uV rms",
             "total of the noise budget"],
            [corner, "half step", f"{inputs['half_step']:.3f} LSB", f"values.csv {sources['half_step']}"],
            [corner, "comparator offset", f"{inputs['offset_mv']:.3f} mV sigma", f"values.csv {sources['offset_mv']}"],
            [corner, "swap residual", f"{spread_text(inputs['residuals_mv'], 4)} mV",
             f"values.csv {sources['residuals_mv']}"],
            [corner, "carry DNL", f"{spread_text([pair[0] for pair in inputs['samples']], 4)} LSB",
             f"values.csv {sources['dnl']}"],
            [corner, "cell spread", f"{spread_text([pair[1] for pair in inputs['samples']], 4)} mV rms",
             f"values.csv {sources['spread']}"],
        ]
    text += table(["Corner", "Input", "Value", "Source"], rows)

    text += [
        "The pedestal of the first rows of each corner holds every input above, and",
        "the rows marked as quantisation and noise leave out the comparator, DNL and",
        "cell terms, for comparison.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        inputs, _ = mismatch[corner]
        sigma = decision_noise(model[corner], noise[corner])
        for terms, given in (("all", inputs), ("quantisation and noise", None)):
            for pairs in PAIRS:
                residual = pedestal(model[corner]["lsb_mv"], sigma, pairs, given)
                rows.append([corner, terms, str(pairs)] + statistics(residual))
    text += table(["Corner", "Terms", "Pairs", "Mean, mV", "Rms, mV", "99.9 %, mV", "Largest, mV",
                   f"Above {LIMIT_MV} mV, %"], rows)
    return "\n".join(text).rstrip() + "\n"


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    spec = sys.argv[2] if len(sys.argv) > 2 else "build/signoff/bonsam/spec"
    output = Path(sys.argv[3] if len(sys.argv) > 3 else ROOT / "doc/model_records.rst")
    output.write_text(records(sys.argv[1], spec))


if __name__ == "__main__":
    main()
