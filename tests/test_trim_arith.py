import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIMIT_LSB = 0.75
SWEEP_CASES = 285

PATTERNS = {
    "check": re.compile(r"check name=\w+ (unknowns|failures)=\d+"),
    "sweep": re.compile(r"sweep repeats=(\d+) cases=(\d+) worst=(\d+\.\d+)"),
    "miss": re.compile(r"miss repeats=\d+ x=-?\d+\.\d+ offset=-?\d+\.\d+ code=\d+ residual=\d+\.\d+"),
    "fail": re.compile(r"fail check=\w+ expected=-?\d+ got=-?\d+"),
    "figure": re.compile(r"(worst_residual_lsb|failures|reset_unknowns) = (\d+(?:\.\d+)?)"),
}


def parse(text):
    """Read the bench log into figures, sweeps, misses and failed checks.

    Every line must match one of the bench's formats, and each figure must be
    printed exactly once.
    """
    figures = {}
    sweeps = {}
    misses = []
    fails = []
    for line in text.splitlines():
        kind = next((name for name, pattern in PATTERNS.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise ValueError(f"unparsed line: {line!r}")
        if kind == "sweep":
            repeats, cases, worst = PATTERNS["sweep"].fullmatch(line).groups()
            sweeps[int(repeats)] = (int(cases), float(worst))
        elif kind == "miss":
            misses.append(line)
        elif kind == "fail":
            fails.append(line)
        elif kind == "figure":
            name, value = PATTERNS["figure"].fullmatch(line).groups()
            if name in figures:
                raise ValueError(f"{name} printed twice")
            figures[name] = float(value)
    for name in ("worst_residual_lsb", "failures", "reset_unknowns"):
        if name not in figures:
            raise ValueError(f"{name} missing")
    return figures, sweeps, misses, fails


def run_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path / "trim_arith.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "rtl/bonsam_trim.sv"), str(ROOT / "tb/trim_arith_tb.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_trim_arith(tmp_path):
    figures, sweeps, misses, fails = parse(run_bench(tmp_path))
    report = "\n".join(misses + fails)

    assert sorted(sweeps) == [1, 4], sweeps
    for repeats, (cases, worst) in sweeps.items():
        assert cases == SWEEP_CASES, (repeats, cases)
    assert figures["worst_residual_lsb"] == max(worst for _, worst in sweeps.values())

    assert figures["worst_residual_lsb"] <= LIMIT_LSB, report
    assert not misses, report
    assert figures["failures"] == 0 and not fails, report
    assert figures["reset_unknowns"] == 0


# parser on known text

GOOD = """check name=reset unknowns=0
sweep repeats=1 cases=285 worst=0.600
sweep repeats=4 cases=285 worst=0.450
miss repeats=4 x=63.95 offset=-5.13 code=63 residual=0.950
fail check=code expected=12 got=13
worst_residual_lsb = 0.950
failures = 1
reset_unknowns = 0
"""


def test_parse_known_log():
    figures, sweeps, misses, fails = parse(GOOD)
    assert figures == {"worst_residual_lsb": 0.95, "failures": 1, "reset_unknowns": 0}
    assert sweeps == {1: (285, 0.6), 4: (285, 0.45)}
    assert misses == ["miss repeats=4 x=63.95 offset=-5.13 code=63 residual=0.950"]
    assert fails == ["fail check=code expected=12 got=13"]


def test_parse_keeps_both_sweeps_in_either_order():
    lines = GOOD.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]] + lines[3:])
    assert parse(swapped)[1] == parse(GOOD)[1]


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 1", "failures = one"),
    GOOD.replace("reset_unknowns = 0\n", ""),
    GOOD + "worst_residual_lsb = 0.100\n",
    GOOD + "tb.sv:12: $finish called at 100 (1ps)\n",
    "",
])
def test_parse_rejects_garbled_or_missing(text):
    with pytest.raises(ValueError):
        parse(text)
