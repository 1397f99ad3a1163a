import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

BENCH_LOG = """fail group=codes case=7 check=code expected=12 got=11
fail group=codes case=7 check=bound expected=0.750 got=1.050
group name=start cases=0 failures=0
group name=codes cases=10 failures=2
group name=carries cases=6 failures=0
group name=offsets cases=4 failures=0
group name=saturation cases=3 failures=0
group name=ranges cases=2 failures=0
group name=range_change cases=3 failures=0
case group=reset index=0 fast=1 zero=-3.200 offset=-0.700 dnl=0.000 code=0 sat=1
group name=reset cases=5 failures=1
cases = 33
worst_residual_lsb = 1.050
failures = 3
"""

RESET_LOG = """inputs name=held unknowns=0 samples=1240
inputs name=loose unknowns=5 samples=1240
reset_unknowns = 5
"""


def test_bench_log_known_answer():
    figures, groups, fails, cases = logic.parse_bench(BENCH_LOG)
    assert figures == {"cases": 33, "worst_residual_lsb": 1.05, "failures": 3}
    assert groups["codes"] == (10, 2)
    assert groups["reset"] == (5, 1)
    assert len(fails) == 2
    assert cases == [{"group": "reset", "index": 0, "fast": 1, "zero": -3.2, "offset": -0.7,
                      "dnl": 0.0, "code": 0, "sat": 1}]


def test_bench_log_groups_in_any_order():
    lines = BENCH_LOG.splitlines()
    shuffled = "\n".join(lines[:2] + lines[2:9][::-1] + lines[9:])
    assert logic.parse_bench(shuffled)[1] == logic.parse_bench(BENCH_LOG)[1]


@pytest.mark.parametrize("text", [
    "",
    BENCH_LOG.replace("failures = 3", "failures = three"),
    BENCH_LOG.replace("failures = 3\n", ""),
    BENCH_LOG.replace("failures = 3", "failures = 2"),
    BENCH_LOG.replace("cases = 33", "cases = 32"),
    BENCH_LOG.replace("group name=offsets cases=4 failures=0\n", ""),
    BENCH_LOG + "group name=codes cases=10 failures=2\n",
    BENCH_LOG + "worst_residual_lsb = 0.100\n",
    BENCH_LOG + "tb/bonsam_trim_tb.sv:12: $finish called at 100 (1ps)\n",
    BENCH_LOG.replace("fast=1 zero=-3.200", "fast=2 zero=-3.200"),
])
def test_bench_log_garbled_or_missing(text):
    with pytest.raises(ValueError):
        logic.parse_bench(text)


def test_reset_log_known_answer():
    unknowns, sets = logic.parse_reset(RESET_LOG)
    assert unknowns == 5
    assert sets == {"held": (0, 1240), "loose": (5, 1240)}


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("reset_unknowns = 5\n", ""),
    RESET_LOG.replace("reset_unknowns = 5", "reset_unknowns = 0"),
    RESET_LOG.replace("inputs name=held unknowns=0 samples=1240\n", ""),
    RESET_LOG.replace("samples=1240", "samples=0"),
    RESET_LOG + "reset_unknowns = 5\n",
    RESET_LOG + "VCD info: dumpfile reset.vcd opened for output.\n",
])
def test_reset_log_garbled_or_missing(text):
    with pytest.raises(ValueError):
        logic.parse_reset(text)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module bonsam_trim_tb;\n  logic clk\nendmodule\n")
    with pytest.raises(RuntimeError):
        logic.compile_bench("bonsam_trim_tb", broken, tmp_path / "broken.vvp", rtl=ROOT / logic.RTL)


def test_compiler_warning_fails(tmp_path):
    noisy = tmp_path / "noisy.sv"
    noisy.write_text("module bonsam_trim_tb;\n  assign undeclared = 1'b0;\nendmodule\n")
    with pytest.raises(RuntimeError):
        logic.compile_bench("bonsam_trim_tb", noisy, tmp_path / "noisy.vvp", rtl=ROOT / logic.RTL)
