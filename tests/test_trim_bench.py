import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import trim  # noqa: E402

CARRIES = (32, 64, 96)
BOUND = 0.75


def level(code, dnl):
    return code + dnl * sum(code >= carry for carry in CARRIES)


class DacZero:
    """A line zero seen through a DAC whose major carries are dnl LSB wide.

    The model subtracts the zero from the trial code, so this object puts the
    DAC level in place of the code there and leaves the search arithmetic as
    it is.
    """

    def __init__(self, zero, dnl):
        self.zero = zero
        self.dnl = dnl

    def __rsub__(self, code):
        return level(code, self.dnl) - self.zero


def searches(zero, offset, dnl):
    line = DacZero(zero, dnl)
    return (trim.search(line, offset, False, 0.5, lambda: 0.0),
            trim.search(line, offset, True, 0.0, lambda: 0.0))


def saturated(zero, offset, dnl):
    return any(code in (0, trim.TOP) for code in searches(zero, offset, dnl))


# bound from the model alone

@pytest.mark.parametrize("dnl", [0.0, 0.1, -0.1, 0.3])
def test_bound_holds_on_a_fine_grid(dnl):
    offsets = [0.0, 0.25, -0.25, 0.3, -0.3, 4.7, -4.7, 13.2, -13.2]
    worst = 0.0
    for carry in CARRIES:
        for zero in carry + np.arange(-2.0, 2.0, 0.025):
            for offset in offsets:
                if saturated(zero, offset, dnl):
                    continue
                code = trim.calibrate(DacZero(zero, dnl), offset)
                worst = max(worst, abs(level(code, dnl) - zero))
    assert worst < BOUND + abs(dnl)
    assert worst > BOUND - 0.05


def test_bound_does_not_depend_on_repeats():
    for zero in np.arange(40.0, 42.0, 0.05):
        for offset in (0.3, -4.7):
            line = DacZero(zero, 0.1)
            assert trim.calibrate(line, offset, 4) == trim.calibrate(line, offset, 1)


# the bench's own cases through the model

@pytest.fixture(scope="module")
def listed(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        logic.check_tools()
        return {repeats: logic.run_bench(repeats, build, ["+cases"]) for repeats in logic.REPEATS}
    finally:
        os.chdir(cwd)


@pytest.mark.parametrize("repeats", sorted(logic.REPEATS))
def test_bench_passes_and_lists_every_case(listed, repeats):
    figures, groups, fails, cases = listed[repeats]
    assert figures["failures"] == 0, fails
    assert len(cases) == figures["cases"]
    assert {case["group"] for case in cases} == {name for name, (count, _) in groups.items() if count}


@pytest.mark.parametrize("repeats", sorted(logic.REPEATS))
def test_bench_codes_match_the_model(listed, repeats):
    cases = listed[repeats][3]
    for case in cases:
        zero, offset, dnl = case["zero"], case["offset"], case["dnl"]
        assert trim.calibrate(DacZero(zero, dnl), offset, repeats) == case["code"], case
        assert saturated(zero, offset, dnl) == bool(case["sat"]), case


@pytest.mark.parametrize("repeats", sorted(logic.REPEATS))
def test_bench_cases_reach_the_bound(listed, repeats):
    cases = [case for case in listed[repeats][3] if not case["sat"]]
    residuals = np.array([abs(level(case["code"], case["dnl"]) - case["zero"]) for case in cases])
    bounds = np.array([BOUND + abs(case["dnl"]) for case in cases])
    assert np.all(residuals < bounds)
    assert residuals.max() >= 0.7


def test_bench_cases_catch_a_reversed_half_step(listed):
    cases = [case for case in listed[1][3] if not case["sat"]]
    worst = 0.0
    for case in cases:
        code = trim.calibrate(DacZero(case["zero"], case["dnl"]), case["offset"], half_sign=-1.0)
        worst = max(worst, abs(level(code, case["dnl"]) - case["zero"]) - abs(case["dnl"]))
    assert worst > BOUND + 0.1
