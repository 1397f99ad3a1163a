"""Write doc/model_records.rst from the model bench, the noise bench, the
trim_dac runs and the mismatch rows of one sign-off run.

Usage: python3 doc/model_records.py RUN_NAME [SPEC_FOLDER] [OUTPUT]

SPEC_FOLDER holds model/CORNER/command.log, noise/CORNER_temp_85/run.log,
trim_dac/CORNER_sample_N/run.log and values.csv as signoff leaves them
(default build/signoff/bonsam/spec).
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
                "run_rest_uv", "read_uv", "read_amplifier_uv", "read_dac_uv", "read_core_uv", "read_rest_uv",
                "read_bus_ff", "reset_uv", "cmp_hold_uv", "cmp_hold_ff", "cmp_integration_ps", "cmp_gate_v",
                "cmp_pair_uv", "cmp_noise_uv"]
NOISE_VALUES = ["total_uv"]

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


def run_samples(spec, bench, corner, name):
    """A figure that a bench printed on each mismatch sample at one corner,
    from the run folders, by sample number."""
    found = {}
    for folder in Path(spec, bench).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
        if match:
            found[int(match.group(1))] = spice.read_values(folder / "run.log", [name])[name]
    return found


def carry_dnl(table, spec):
    """Major-carry DNL of each mismatch sample at each corner that has its
    own, with its source: the trim_dnl row, or else the trim_dac runs."""
    dnl = {}
    for corner in CORNERS:
        if samples(table, "trim_dnl", corner):
            dnl[corner] = (samples(table, "trim_dnl", corner), f"values.csv trim_dnl, {corner}, each sample")
        elif run_samples(spec, "trim_dac", corner, "dnl_carry_lsb"):
            dnl[corner] = (run_samples(spec, "trim_dac", corner, "dnl_carry_lsb"),
                           f"dnl_carry_lsb of the trim_dac runs, {corner}, each sample")
    if not dnl:
        raise ValueError("no trim_dnl samples and no trim_dac sample runs at any corner")
    return dnl


def mismatch_inputs(table, corner, dnl):
    """Inputs of the pedestal records at one corner, each with its source.

    dnl is what carry_dnl returns. A corner without DNL samples of its own
    takes the largest figure of each sample over the corners that have them.
    Returns a dict of the half step, comparator offset sigma, swap residuals
    and the (DNL, cell spread) pairs of each mismatch sample, and one of the
    source of each.
    """
    spread = samples(table, "cell_spread", corner)
    if not spread:
        raise ValueError(f"values.csv: no cell_spread samples at {corner}")
    if corner in dnl:
        carry, dnl_source = dnl[corner]
    else:
        per_corner = [values for values, _ in dnl.values()]
        carry = {number: max(values[number] for values in per_corner) for number in per_corner[0]
                 if all(number in values for values in per_corner)}
        names = list(dnl)
        held = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
        dnl_source = f"largest of the {held} figures of each sample, as no run has {corner} samples"
    if set(carry) != set(spread):
        raise ValueError(f"carry DNL samples {sorted(carry)} and cell_spread samples {sorted(spread)} differ")
    offsets = [value for (name, where), value in table.items()
               if name == "comparator_offset" and re.fullmatch(r"\w+, sigma of \d+ samples", where)]
    residuals = samples(table, "comparator_swap", "tt")
    half = table.get(("trim_half_step", corner))
    if len(offsets) != 1 or not residuals or half is None:
        raise ValueError(f"values.csv: comparator_offset, comparator_swap or trim_half_step at {corner} is missing")
    inputs = {"half_step": -half, "offset_mv": offsets[0], "residuals_mv": sorted(residuals.values()),
              "samples": [(carry[number], spread[number]) for number in sorted(spread)]}
    sources = {"half_step": f"values.csv trim_half_step, {corner}",
               "offset_mv": "values.csv comparator_offset, sigma over the tt samples",
               "residuals_mv": "values.csv comparator_swap, each tt sample", "dnl": dnl_source,
               "spread": f"values.csv cell_spread, {corner}, each sample"}
    return inputs, sources


def output_noise(model):
    """Rms output noise in uV of the model's terms at the corner's temperature."""
    return math.sqrt(model["write_res_uv"] ** 2 + model["write_ota_uv"] ** 2 + model["switch_ktc_uv"] ** 2
                     + model["read_uv"] ** 2 + model["reset_uv"] ** 2)


def decision_noise(model):
    """Rms noise of each trim decision in uV: the output noise and the
    comparator's own, both at the comparator input."""
    return math.hypot(output_noise(model), model["cmp_noise_uv"])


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


def noise_budget(model):
    """Rows of the noise budget in uV rms: (term, model, noise run, source)."""
    return [
        ("write resistors", model["write_res_uv"], model["run_res_uv"], "model bench, write noise run"),
        ("OTA", model["write_ota_uv"], model["run_ota_uv"], "model bench, write noise run"),
        ("switch kT/C", model["switch_ktc_uv"], model["run_switch_uv"], "model, 2kT/C of two 0.5 pF capacitors"),
        ("readout", model["read_uv"], None, "model bench, read noise run"),
        ("read reset kT/C", model["reset_uv"], None,
         f"model, kT/C of the read input bus, {model['read_bus_ff']:.0f} fF a side"),
        ("output total", output_noise(model), None, "model, root sum of squares"),
        ("comparator hold kT/C", model["cmp_hold_uv"], None, "model bench, comparator noise run"),
        ("comparator input pair", model["cmp_pair_uv"], None,
         f"model bench, averaged over {model['cmp_integration_ps']:.0f} ps"),
        ("decision total", decision_noise(model), None, "model, root sum of squares"),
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
    dnl = carry_dnl(values, spec)
    mismatch = {corner: mismatch_inputs(values, corner, dnl) for corner in CORNERS}
    introduction = (
        "These records are too long for CI. They come from the model of the line (model/line.py and "
        "model/trim.py) with the parameters and noise terms that the model bench printed at each corner, "
        "and from the mismatch rows and trim_dac runs of a sign-off run for the inputs that the model bench "
        f"does not measure, each named where it is used. Every figure below is a model figure. The run is "
        f"the {run}. This file is written by doc/model_records.py (make model-records).")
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
        "A second noise analysis of the same run reads cell 0 with the read reset",
        "open and gives the readout noise at the output, integrated from 1 kHz to",
        "20 GHz. Its parts are below, with the read input bus capacitance that the",
        "run measures in reset on the extracted core.",
        "",
    ]
    rows = [[corner, f"{model[corner]['read_amplifier_uv']:.0f}", f"{model[corner]['read_dac_uv']:.0f}",
             f"{model[corner]['read_core_uv']:.0f}", f"{model[corner]['read_rest_uv']:.0f}",
             f"{model[corner]['read_uv']:.0f}", f"{model[corner]['read_bus_ff']:.1f}"] for corner in CORNERS]
    text += table(["Corner", "Amplifier, uV", "Trim DAC, uV", "Core, uV", "Rest, uV", "Readout, uV",
                   "Read bus, fF a side"], rows)
    text += [
        "The comparator's own noise is an estimate from noise analysis of the",
        "comparator alone, because ngspice has no noise in a transient run. It has",
        "two parts. The hold capacitors take kT/C from their switches when the clock",
        "rises, and the noise run gives it with the capacitance that the hold nodes",
        "really carry. The input pair's noise is averaged over the integration",
        "phase, from the clock edge to the turn-on of a latch NMOS, which a",
        "transient decision at zero input measures. The pair's input-referred",
        "density comes from a noise run with the held inputs at the common mode of",
        "that phase and the latch nodes held at the supply, and is weighted by",
        "sinc^2(pi f T) over the integration time T from 1 kHz up. The noise of",
        "the regeneration that follows is left out.",
        "",
    ]
    rows = [[corner, f"{model[corner]['cmp_hold_ff']:.0f}", f"{model[corner]['cmp_hold_uv']:.0f}",
             f"{model[corner]['cmp_integration_ps']:.0f}", f"{model[corner]['cmp_gate_v']:.3f}",
             f"{model[corner]['cmp_pair_uv']:.0f}", f"{model[corner]['cmp_noise_uv']:.0f}"] for corner in CORNERS]
    text += table(["Corner", "Hold, fF a side", "Hold kT/C, uV", "Integration, ps", "Held common mode, V",
                   "Input pair, uV", "Comparator, uV"], rows)
    text += [
        "The budget below gives each term of the model at the corner's temperature",
        "and, beside the write terms, the integral of the same devices' part in",
        "the write noise run from 1 kHz to 20 GHz. The switch kT/C of the model is",
        "2kT/C of the two 0.5 pF capacitors, and the run's figure beside it is the",
        "part of the cell 0 switches alone. The read reset leaves kT/C of the read",
        "input bus, which the read carries to the output as q/Cs on each side. The",
        "output total holds the write, readout and read reset terms, and the",
        "decision total adds the comparator. The noise bench's own output total at",
        "85 C is given for comparison.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for term, value, run_value, source in noise_budget(model[corner]):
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
        "- The noise of each decision has the rms of the decision total of the",
        "  noise budget, and is drawn afresh for every decision, because each",
        "  decision reads a cell written just before it.",
        "- The comparator offset is normal with the sigma of the comparator_offset",
        "  row. The part of it that the swap leaves is one of the comparator_swap",
        "  figures of the tt samples, with either sign.",
        "- A mismatch sample of the corner gives the major-carry DNL, with either",
        "  sign, placed at the carry, and the cell spread of the cell_spread row.",
        "  The 16 cell pedestals of the line are drawn with exactly that rms about",
        "  their mean.",
        "",
        "The DNL of a sample is that of the trim_dnl row where the row has the",
        "corner, and otherwise the dnl_carry_lsb that the trim_dac runs of the same",
        "sample printed in the run. A corner that neither has takes the largest",
        "figure of each sample over the corners that have one. Decision k of a",
        "calibration reads cell k mod 16, as the trim sequence does, so each search",
        "sees the pedestal of the cells it reads, and the residual is that of the",
        "mean of the 16 cells at the code found. The half step is the",
        "trim_half_step figure of the corner, and the code step is the model",
        "bench's lsb_mv. The inputs of each corner are below (values.csv is the",
        "run's table of every row's figures).",
        "",
    ]
    rows = []
    for corner in CORNERS:
        inputs, sources = mismatch[corner]
        rows += [
            [corner, "code step", f"{model[corner]['lsb_mv']:.4f} mV", "model bench lsb_mv"],
            [corner, "noise of a decision", f"{decision_noise(model[corner]):.0f} uV rms",
             "decision total of the noise budget"],
            [corner, "half step", f"{inputs['half_step']:.3f} LSB", sources["half_step"]],
            [corner, "comparator offset", f"{inputs['offset_mv']:.3f} mV sigma", sources["offset_mv"]],
            [corner, "swap residual", f"{spread_text(inputs['residuals_mv'], 4)} mV", sources["residuals_mv"]],
            [corner, "carry DNL", f"{spread_text([pair[0] for pair in inputs['samples']], 4)} LSB",
             sources["dnl"]],
            [corner, "cell spread", f"{spread_text([pair[1] for pair in inputs['samples']], 4)} mV rms",
             sources["spread"]],
        ]
    text += table(["Corner", "Input", "Value", "Source"], rows)

    text += [
        "The first rows of each corner hold every input above. The rows without",
        "the comparator noise take the output total of the noise budget as the",
        "noise of a decision, and the rows marked as quantisation and noise leave",
        "out the comparator offset, the DNL and the cell terms, for comparison.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        inputs, _ = mismatch[corner]
        cases = (("all", inputs, decision_noise(model[corner])),
                 ("all but the comparator noise", inputs, output_noise(model[corner])),
                 ("quantisation and noise", None, decision_noise(model[corner])))
        for terms, given, sigma in cases:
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
