import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402

LEVELS = np.array([((7 * i + 3) % 16 - 7.5) / 15 for i in range(16)])


# a search pair at a zero near code 70: trial codes and the half step of each decision
TRIALS = [64, 96, 80, 72, 68, 70, 71, 64, 96, 80, 72, 68, 70, 69]
HALVES = [1] * 7 + [0] * 7


def decision_reads(pedestal, step, half_ratio):
    return [pedestal + step * (trial - 64) + half_ratio * step * half for trial, half in zip(TRIALS, HALVES)]


def test_mid_scale_known_answer():
    reads = decision_reads(-0.003, 0.00047, -0.5)
    before, step, half_ratio, residual = figures.mid_scale(reads, TRIALS, HALVES)
    assert before == pytest.approx(-0.003, abs=1e-9)
    assert step == pytest.approx(0.00047, rel=1e-6)
    assert half_ratio == pytest.approx(-0.5, rel=1e-6)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_mid_scale_sees_a_cell_spread_as_residual():
    reads = np.array(decision_reads(0.002, 0.0005, -0.5))
    reads[3] += 0.0001
    before, step, _, residual = figures.mid_scale(reads, TRIALS, HALVES)
    assert before == pytest.approx(0.002, abs=3e-5)
    assert residual > 1e-5


@pytest.mark.parametrize("trials, halves", [
    ([64] * 14, HALVES),
    (TRIALS, [0] * 14),
    (TRIALS[:5], HALVES[:5]),
])
def test_mid_scale_refuses_what_it_cannot_fit(trials, halves):
    reads = decision_reads(0.001, 0.0005, -0.5)[:len(trials)]
    with pytest.raises(ValueError):
        figures.mid_scale(reads, trials, halves)


def test_mid_scale_refuses_a_falling_output():
    with pytest.raises(ValueError):
        figures.mid_scale(decision_reads(0.001, -0.0005, -0.5), TRIALS, HALVES)


def pedestal_records(fast, slow):
    lines = ["supply 1.8"]
    for index, value in enumerate(decision_reads(0.004, 0.0005, -0.5)):
        lines.append(f"value decision{index} {value}")
        lines += [f"bit trial{index} {bit} {1.8 * ((TRIALS[index] >> bit) & 1)}" for bit in range(7)]
        lines.append(f"bit half{index} 0 {1.8 * HALVES[index]}")
    for index, value in enumerate(np.concatenate([fast, slow])):
        lines.append(f"read {index} {index}e-9 {value}")
    codes = {"c0_fast": 70, "c1_fast": 69, "code_fast": 70, "c0_slow": 60, "c1_slow": 61, "code_slow": 61}
    for name, code in codes.items():
        lines += [f"bit {name} {bit} {1.8 * ((code >> bit) & 1)}" for bit in range(7)]
    return "\n".join(lines)


def test_pedestal_figures_from_a_record_file(tmp_path):
    fast = np.full(16, 0.0002)
    slow = np.full(16, -0.0004)
    slow[0] += 0.0016
    result = figures.pedestal_figures(write(tmp_path, pedestal_records(fast, slow)))
    assert result["before_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["step_mv"] == pytest.approx(0.5, abs=1e-6)
    assert result["after_mv"] == pytest.approx(0.3, abs=1e-6)
    assert result["cell0_slow_mv"] == pytest.approx(1.5, abs=1e-6)
    assert (result["code_fast"], result["code_slow"]) == (70, 61)


def test_pedestal_figures_need_every_decision(tmp_path):
    text = "\n".join(line for line in pedestal_records(np.zeros(16), np.zeros(16)).splitlines()
                     if not line.startswith("value decision13 "))
    with pytest.raises(ValueError):
        figures.pedestal_figures(write(tmp_path, text))


def test_line_error_known_answer():
    reads = -0.98 * LEVELS
    reads[5] += 0.004
    gain, error = figures.line_error(reads, LEVELS)
    assert gain == pytest.approx(0.98, abs=1e-3)
    assert error == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("scale", [-2.0, 1.0, 0.0])
def test_line_error_refuses_a_wrong_gain_or_sign(scale):
    with pytest.raises(ValueError):
        figures.line_error(scale * LEVELS, LEVELS)


def test_pedestal_picks_the_worse_range_in_both_orders():
    zeros = np.zeros(16)
    first = figures.pedestal(0.0, zeros + 0.0003, zeros - 0.0005)
    second = figures.pedestal(0.0, zeros - 0.0005, zeros + 0.0003)
    assert first["after_mv"] == pytest.approx(0.5)
    assert second["after_mv"] == pytest.approx(0.5)


def test_pedestal_spread_and_cell_zero():
    fast = np.array([0.0002, -0.0002] * 8)
    slow = np.zeros(16)
    result = figures.pedestal(-0.01, fast, slow)
    assert result["before_mv"] == pytest.approx(10.0)
    assert result["spread_mv"] == pytest.approx(0.2)
    assert result["cell0_fast_mv"] == pytest.approx(0.2)


def test_readback_picks_the_worse_read_in_both_orders():
    switched = np.full(4, 0.0001)
    first = figures.readback(0.5, 0.5001, -0.5003, -0.5, 0.5002, 0.0, switched)
    second = figures.readback(0.5, 0.5003, -0.5001, -0.5, 0.5002, 0.0, switched)
    assert first["settle_err_mv"] == pytest.approx(0.3)
    assert second["settle_err_mv"] == pytest.approx(0.3)
    assert first["reread_shift_mv"] == pytest.approx(0.2)
    assert first["switch_after_mv"] == pytest.approx(0.1)


def test_readback_figures_place_the_zero_between_codes(tmp_path):
    lines = ["supply 1.8"]
    # zero 0.2 of a step above code 96: the pedestal at code 64 is -32.2 steps
    for index, value in enumerate(decision_reads(-32.2 * 0.0005, 0.0005, -0.5)):
        lines.append(f"value decision{index} {value}")
        lines += [f"bit trial{index} {bit} {1.8 * ((TRIALS[index] >> bit) & 1)}" for bit in range(7)]
        lines.append(f"bit half{index} 0 {1.8 * HALVES[index]}")
    lines += [f"bit code_fast {bit} {1.8 * ((96 >> bit) & 1)}" for bit in range(7)]
    reads = [0.5, 0.5, -0.5, -0.5, 0.5, 0.0001, 0.0, 0.0, 0.0, 0.0]
    lines += [f"read {index} {index}e-9 {value}" for index, value in enumerate(reads)]
    result = figures.readback_figures(write(tmp_path, "\n".join(lines)))
    assert result["offset_zero_code"] == pytest.approx(96.2, abs=1e-6)
    assert result["offset_code"] == 96
    assert result["offset_trim_mv"] == pytest.approx(0.1, abs=1e-9)


def test_readback_refuses_a_missing_step():
    with pytest.raises(ValueError):
        figures.readback(0.5, 0.5, 0.5, 0.5, 0.5, 0.0, np.zeros(4))


def test_decode_bit_order():
    assert figures.decode([1.8, 0, 0, 0, 0, 0, 1.8], 1.8) == 65
    assert figures.decode([0.1, 1.7, 0, 0, 0, 0, 0], 1.8) == 2


def write(tmp_path, text):
    path = tmp_path / "records.txt"
    path.write_text(text)
    return path


def line_records(fast_error, slow_error, supply=True):
    lines = ["supply 1.8"] if supply else []
    for index, level in enumerate(np.concatenate([LEVELS, LEVELS])):
        error = fast_error if index == 5 else slow_error if index == 16 + 5 else 0.0
        lines.append(f"sample {index} {index}e-9 {level}")
        lines.append(f"read {index} {index}e-9 {-level + error}")
    codes = {"code_fast": 70, "c0_fast": 71, "c1_fast": 69, "code_slow": 58, "c0_slow": 59, "c1_slow": 57}
    for name, code in codes.items():
        lines += [f"bit {name} {bit} {1.8 * ((code >> bit) & 1)}" for bit in range(7)]
    return "\n".join(lines)


def test_line_figures_from_a_record_file(tmp_path):
    result = figures.line_figures(write(tmp_path, line_records(0.0, 0.0)))
    assert result["error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert (result["code_fast"], result["c0_fast"], result["c1_fast"]) == (70, 71, 69)
    assert (result["code_slow"], result["c0_slow"], result["c1_slow"]) == (58, 59, 57)


@pytest.mark.parametrize("fast_error, slow_error", [(0.002, 0.004), (0.004, 0.002)])
def test_line_figures_take_the_worse_range_in_both_orders(tmp_path, fast_error, slow_error):
    result = figures.line_figures(write(tmp_path, line_records(fast_error, slow_error)))
    assert result["error_mv"] == pytest.approx(4.0, abs=0.05)
    assert result["error_fast_mv"] == pytest.approx(1000 * fast_error, abs=0.05)
    assert result["error_slow_mv"] == pytest.approx(1000 * slow_error, abs=0.05)


def test_line_figures_need_both_ranges(tmp_path):
    text = "\n".join(line for line in line_records(0.0, 0.0).splitlines()
                     if not line.startswith(("read 31 ", "sample 31 ")))
    with pytest.raises(ValueError):
        figures.line_figures(write(tmp_path, text))


def test_bits_need_a_supply(tmp_path):
    with pytest.raises(ValueError):
        figures.line_figures(write(tmp_path, line_records(0.0, 0.0, supply=False)))


@pytest.mark.parametrize("text", [
    "supply 1.8\nread 0 1e-9 zero\n",
    "supply -1\nread 0 1e-9 0.1\n",
    "supply 1.8\nread 0 1e-9\n",
    "supply 1.8\nstray 1 2 3\n",
])
def test_garbled_records_fail(tmp_path, text):
    with pytest.raises(ValueError):
        figures.readback_figures(write(tmp_path, text))


def test_missing_read_fails(tmp_path):
    lines = ["supply 1.8"] + [f"read {index} 1e-9 0.0" for index in (0, 1, 2, 4, 5, 6, 7, 8, 9)]
    with pytest.raises(ValueError):
        figures.readback_figures(write(tmp_path, "\n".join(lines)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.pedestal_figures(tmp_path / "records.txt")


def write_values(tmp_path, values):
    lines = [f"value {name} {number}" for name, number in values.items()]
    return write(tmp_path, "\n".join(lines))


STB = {"pm_dm_fast_deg": 71.3, "pm_dm_slow_deg": 66.0, "pm_cm_fast_deg": 80.0, "pm_cm_slow_deg": 85.9,
       "peaking_fast_db": 0.12, "peaking_slow_db": 0.31}


@pytest.mark.parametrize("swapped", [False, True])
def test_write_stb_picks_the_worse_range_in_both_orders(tmp_path, swapped):
    values = dict(STB)
    if swapped:
        values["pm_dm_fast_deg"], values["pm_dm_slow_deg"] = values["pm_dm_slow_deg"], values["pm_dm_fast_deg"]
        values["pm_cm_fast_deg"], values["pm_cm_slow_deg"] = values["pm_cm_slow_deg"], values["pm_cm_fast_deg"]
        values["peaking_fast_db"], values["peaking_slow_db"] = values["peaking_slow_db"], values["peaking_fast_db"]
    result = figures.write_stb_figures(write_values(tmp_path, values))
    assert result["pm_dm_deg"] == pytest.approx(66.0)
    assert result["pm_cm_deg"] == pytest.approx(80.0)
    assert result["peaking_db"] == pytest.approx(0.31)


def test_write_stb_missing_margin_fails(tmp_path):
    values = dict(STB)
    del values["pm_cm_slow_deg"]
    with pytest.raises(ValueError):
        figures.write_stb_figures(write_values(tmp_path, values))


@pytest.mark.parametrize("rise, fall", [(1.2, 1.7), (1.7, 1.2)])
def test_comparator_picks_the_slower_edge(tmp_path, rise, fall):
    values = {"decide_rise_ns": rise, "decide_fall_ns": fall, "trip_mv": 2.0, "trip_swap_mv": -1.96}
    result = figures.comparator_figures(write_values(tmp_path, values))
    assert result["decide_ns"] == pytest.approx(1.7)
    assert result["swap_residual_mv"] == pytest.approx(0.02)


def test_comparator_refuses_a_swap_that_does_not_flip(tmp_path):
    values = {"decide_rise_ns": 1.2, "decide_fall_ns": 1.3, "trip_mv": 2.0, "trip_swap_mv": 2.0}
    with pytest.raises(ValueError):
        figures.comparator_figures(write_values(tmp_path, values))


def test_failed_bit_measure_fails():
    with pytest.raises(ValueError):
        figures.decode([1e30, 0, 0, 0, 0, 0, 0], 1.8)


def test_failed_read_measure_fails(tmp_path):
    lines = ["supply 1.8"] + [f"read {index} 1e-9 {1e30 if index == 3 else 0.0}" for index in range(10)]
    with pytest.raises(ValueError):
        figures.readback_figures(write(tmp_path, "\n".join(lines)))
