"""Write doc/datasheet.rst and its plots from the records of one sign-off run.

Usage: python3 doc/datasheet.py RUN_NAME [BUILD_FOLDER]

RUN_NAME names the run in the text, for example "CI run of commit cee661f".
BUILD_FOLDER holds signoff/bonsam and signoff/core as signoff leaves them
(default build). The layout plot comes from doc/plot_layout.py and the
read-back plot from doc/plot_readback.py.
"""

import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# row, parameter, conditions, unit, digits, source
CHARACTERISTICS = [
    ("Write path", None),
    ("fast_bw", "Bandwidth, fast range", "input to the tracked cell, -3 dB", "MHz", 0, "extracted"),
    ("slow_bw", "Bandwidth, slow range", "as above", "MHz", 0, "extracted"),
    ("slow_current", "Write buffer current, slow over fast", "vdd supply current, ibw reference not counted", "%", 1, "extracted"),
    ("write_dm_margin", "Write buffer phase margin, differential", "worse range", "deg", 1, "extracted"),
    ("write_cm_margin", "Write buffer phase margin, common mode", "worse range", "deg", 1, "extracted"),
    ("write_peaking", "Closed-loop peaking", "worse range", "dB", 3, "extracted"),
    ("write_loop_gain_fast", "Loop gain from the write gain, fast range", "1 V span", "", 1, "schematic"),
    ("write_loop_gain_slow", "Loop gain from the write gain, slow range", "1 V span", "", 1, "schematic"),
    ("write_startup", "Start-up, output common-mode error", "supply ramp from zero", "mV", 2, "extracted core"),
    ("range_settle_held", "Range change, stored zero against the last cell", "cells 31 ns or more after the change", "mV", 3, "extracted"),
    ("Read path and trim", None),
    ("readback_settling", "Read-back settling error", "1 V step, 60 ns after the read strobe", "mV", 3, "extracted core"),
    ("read_dm_margin", "Readout amplifier phase margin, differential", "", "deg", 1, "extracted core"),
    ("read_cm_margin", "Readout amplifier phase margin, common mode", "", "deg", 1, "extracted core"),
    ("read_startup", "Readout start-up, output common-mode error", "supply ramp from zero", "mV", 2, "extracted core"),
    ("read_feedback_factor", "Read feedback factor", "one cell, 1 MHz", "", 3, "extracted core"),
    ("trim_range", "Trim range", "codes 0 to 127", "mV", 2, "extracted core"),
    ("trim_dnl", "Trim DNL at the major carries", "8 mismatch samples", "LSB", 3, "extracted core"),
    ("trim_half_step", "Half step over one code step", "fresh reads", "", 3, "extracted core"),
    ("comparator_decision", "Comparator decision time", "0.25 mV overdrive", "ns", 2, "schematic"),
    ("comparator_offset", "Comparator offset, sigma", "8 mismatch samples at tt", "mV", 2, "schematic"),
    ("comparator_swap", "Comparator offset after the swap", "8 mismatch samples at tt", "mV", 3, "schematic"),
    ("Whole line", None),
    ("pedestal_after_trim", "Pedestal after trim", "8 mismatch samples, worse range", "mV", 3, "extracted core"),
    ("pedestal_before_trim", "Pedestal before trim", "mid-scale code, fast range", "mV", 2, "extracted core"),
    ("cell_spread", "Cell-to-cell spread after trim", "rms over 16 cells, cells that held zero before", "mV", 3, "extracted core"),
    ("function", "Read-back error, 16-level pattern", "after trim, gain fitted, levels of the line testbench, at most 0.6 V apart from one cell to the next", "mV", 2, "extracted core and logic"),
    ("noise", "Output noise, estimate", "85 C, fast range", "uV rms", 0, "extracted core"),
    ("power", "Power, fast range", "sampling", "mW", 2, "extracted core"),
    ("inl", "INL over 1 V", "worse range", "%", 3, "model"),
    ("model_agreement", "Model against transistors, pulse peak", "", "%", 2, "model"),
]


def load_values(path):
    rows = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if not entry["value"]:
                continue
            rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    if not rows:
        raise ValueError(f"{path} holds no values")
    return rows


def typical(entries):
    """Value at tt alone, else the median of the tt samples, else none."""
    for where, value in entries:
        if where.split(",")[0].split()[0] == "tt" and "sample" not in where:
            return value
    samples = [value for where, value in entries if where.startswith("tt sample")]
    return float(np.median(samples)) if samples else None


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def characteristics(values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    for item in CHARACTERISTICS:
        if item[1] is None:
            lines += [f"   * - **{item[0]}**", "     -", "     -", "     -", "     -", "     -", "     -"]
            continue
        row, parameter, conditions, unit, digits, source = item
        entries = values.get(row)
        if entries:
            low = min(value for _, value in entries)
            high = max(value for _, value in entries)
            cells = [number(low, digits), number(typical(entries), digits), number(high, digits)]
        else:
            cells = ["not measured", "", ""]
        cells = [parameter, conditions] + cells + [unit, source]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def unmet(report_path):
    """Paragraph on the rows that the run did not meet, from its sign-off report."""
    report = json.loads(Path(report_path).read_text())
    items = report["checks"]["spec"]["items"]
    failed = [item for item in items if item["status"] not in ("pass", "n/a")]
    lines = [f"The sign-off verdict of this run is {report['verdict']}."]
    if not failed:
        return lines[0] + " It met every row."
    lines.append("It did not meet these rows:")
    lines.append("")
    for item in failed:
        state = "listed in signoff/pending" if item.get("pending") else "a failure of the run"
        lines.append(f"- {item['name']}: {item['text']} ({state})")
    lines.append("")
    lines.append("Parts not built yet are listed in signoff/pending of the same commit.")
    return "\n".join(lines)


def plot_response(spec, output):
    fig, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True, dpi=100)
    for axis, name in zip(axes, ("fast", "slow")):
        for corner in CORNERS:
            path = spec / "write_ac" / corner / f"response_{name}.txt"
            data = np.loadtxt(path)
            if data.ndim != 2 or data.shape[1] < 2:
                raise ValueError(f"{path}: expected frequency and gain columns")
            axis.semilogx(data[:, 0], data[:, 1], label=corner)
        axis.axhline(-3.0103, color="grey", linewidth=0.8, linestyle="--")
        axis.set_xlim(1e6, 1e10)
        axis.set_ylim(-12, 2)
        axis.set_title(f"{name} range", fontsize=10)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gain to cell 0, relative (dB)")
    axes[1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def plot_pedestal(values, output):
    entries = values.get("pedestal_after_trim")
    if not entries:
        raise ValueError("no pedestal_after_trim values")
    fig, axis = plt.subplots(figsize=(5, 3), dpi=100)
    for position, corner in enumerate(CORNERS):
        points = [value for where, value in entries if where.startswith(corner + " sample")]
        if not points:
            raise ValueError(f"no pedestal samples at {corner}")
        axis.plot(np.full(len(points), position) + np.linspace(-0.2, 0.2, len(points)), points, "o", markersize=4)
    axis.axhline(0.6, color="red", linewidth=0.8, label="limit")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylim(0, 0.7)
    axis.set_ylabel("pedestal after trim (mV)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


TEXT = """\
..
   Written by doc/datasheet.py from the records of the {run}. Edit the
   generator, not this file.

BONSAM sampling line
====================

BONSAM is one line of a switched-capacitor analog sampling memory on SKY130,
for a sixteen-line photodetector readout chip. A fully differential write
buffer copies the input onto 16 storage cells, one at a time with bottom-plate
sampling, and a flip-around readout amplifier reads each cell back in voltage
mode, so the gain does not depend on capacitor matching. A 7-bit current trim
DAC at the readout amplifier cancels the line pedestal. Its code is found by
the trim logic, which runs successive-approximation searches with the
comparator inputs swapped and averages them, so the comparator offset
cancels. Sixteen lines that share one input sample it at 1 GS/s, each line
strobing its cells 16 ns apart.

::

                     Rf (with Cf)
                +---/\\/\\---+
    inp --Rs--Rin--+--| OTA  |--+-- write bus --[W]-- A ==Cs== B --[S]-- vcm
    inn --Rs--Rin--+--| CMFB |--+                     |          |
                        fast                         [RA]       [RB]    (16 cells)
                                                      |          |
                                           read output bus    read input bus
                                                      |          |
                                                 +----+----------+----+
        code[6:0], half --> trim DAC ----------> | readout amplifier  | --> outp, outn
                                                 | CMFB, reset rrst   |
                                                 +---------+----------+
                                                           |
                               swap, cclk --> StrongARM latch --> cmp --> trim logic

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - inp, inn
     - input
     - analog input, common mode 0.9 V, span 1 V differential
   * - outp, outn
     - output
     - read-back, common mode 0.9 V, the input inverted, for 1 pF a side
   * - vcm
     - input
     - 0.9 V reference for the sampling switches, the read reset and both CMFB loops
   * - ibw, ibr, ibt
     - input
     - bias currents of the write buffer (50 uA), the readout amplifier (10 uA) and the trim DAC replica (10 uA)
   * - fast
     - input
     - range select, high for the fast range
   * - wr[15:0], smp[15:0], rd[15:0]
     - input
     - write, sampling and read strobes of each cell
   * - rrst, cclk
     - input
     - read reset and comparator clock
   * - code[6:0], half, swap
     - input
     - trim code, calibration half step and comparator input swap, from the trim logic
   * - cmp
     - output
     - comparator decision, to the trim logic

Operation
---------

A cell is written while its wr and smp strobes are high. smp falls first and
sets the sampling instant, and wr falls 0.3 ns later, so the charge of the
write switch is not stored. A read starts with rrst, which ties the read
input bus to vcm and shorts the two outputs. rd then connects the cell across
the readout amplifier, and the output is taken 60 ns after the read strobe.

Each range is trimmed with no signal applied. Every decision of a search
reads a cell written with zero one slot before, the comparator is clocked
near the end of that read, and the code is updated at the next clock of the
trim logic. The first search of a pair runs with half on and swap low, the
second with half off and swap high, and the final code is the rounded mean
of all searches. The trim logic keeps one code for each range and applies
the code of the range in which the cells being read were written.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Write slot, one cell
     - 16 ns: wr and smp high for 15 ns, wr falls 0.3 ns after smp
   * - Read slot
     - 80 ns: rrst 15 ns, 1 ns gap, value 60 ns after rd rises, comparator clock 3 ns later
   * - Trim decision
     - one read slot, with a write of zero one slot before
   * - Trim of one range
     - 14 decisions a search pair, 1.16 us with one pair and 4.52 us with the default four
   * - Range change
     - no sampling instant within 35 ns after fast changes (31 ns needed)

Electrical characteristics
--------------------------

Supply 1.7 to 1.9 V and temperature -20 to 85 C. Min and Max are taken over
the corners tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -20 C)
and ff_cold (1.9 V, -20 C), and over the 8 fixed-seed mismatch samples where
the row has them. Typ is the value at tt. Every figure is from the {run}.
The source says whether a block was simulated with the core from its
extracted layout (extracted), whether the whole line was, with the readout
amplifier, trim DAC and comparator from their schematics (extracted core),
whether the block was simulated from its schematic alone (schematic), or
whether the figure comes from the Python model.

{characteristics}

A larger step from one cell to the next is not settled when the cell
samples, most in the slow range, and leaves a larger error than the
read-back error row. A cell's previous content also moves its next sample,
most in the slow range.

{unmet}

Plots
-----

.. image:: write_response.png

The write path from the line input to the cell 0 capacitors in each range
at the four corners, on the extracted core.

.. image:: line_readback.png

The read-back of the 16-level pattern at tt after the trim of each range,
with the error left after a gain fit.

.. image:: pedestal_samples.png

The pedestal after trim on each mismatch sample, the worse of the two ranges.

.. image:: core_layout.png

The drawn core: the write buffer at the left, then the 16 cross-quads of
cell capacitors with their dummy ring, and the switch strips above and below.
"""


def main(run, build):
    spec = build / "signoff" / "bonsam" / "spec"
    values = load_values(spec / "values.csv")
    plot_response(spec, DOC / "write_response.png")
    plot_pedestal(values, DOC / "pedestal_samples.png")
    text = TEXT.format(run=run, characteristics=characteristics(values),
                       unmet=unmet(build / "signoff" / "bonsam" / "report.json"))
    (DOC / "datasheet.rst").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    main(sys.argv[1], Path(sys.argv[2] if len(sys.argv) == 3 else "build"))
