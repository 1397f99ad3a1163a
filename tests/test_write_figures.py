import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import write_figures  # noqa: E402

STEPS = write_figures.STEPS


def transfer_lines(range_flag, gain, low_end=0.0, high_end=0.0, branch=100e-6, sink=50e-6, steer=0.3):
    """Points of a buffer whose slope beyond 0.4 V changes by low_end and high_end (fractions)."""
    lines = []
    for step in STEPS:
        vin = 0.99 * step
        if vin < -0.4:
            vcell = gain * (-0.4 + (vin + 0.4) * (1 + low_end))
        elif vin > 0.4:
            vcell = gain * (0.4 + (vin - 0.4) * (1 + high_end))
        else:
            vcell = gain * vin
        out = sink * abs(step) / 0.5
        share = steer * step / 0.5
        lines.append(f"point {range_flag} {step} {vin} {vcell} {branch} {branch} {-out if step > 0 else out} "
                     f"{out if step > 0 else -out} {1e-3 * (1 + share)} {1e-3 * (1 - share)}")
    return lines


def write_records(tmp_path, lines):
    path = tmp_path / "records.txt"
    path.write_text("supply 1.8\n" + "\n".join(lines) + "\n")
    return path


def test_write_dc_known_answer(tmp_path):
    path = write_records(tmp_path, transfer_lines(1, -0.95) + transfer_lines(0, -0.9, low_end=-0.01))
    figures = write_figures.write_dc_figures(path)
    assert figures["gain_fast"] == pytest.approx(-0.95, abs=1e-9)
    assert figures["effective_loop_gain_fast"] == pytest.approx(19.0, rel=1e-6)
    assert figures["effective_loop_gain_slow"] == pytest.approx(9.0, rel=1e-6)
    assert figures["gain_change_pct_fast"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_change_pct_slow"] == pytest.approx(-1.0, rel=1e-6)
    assert figures["branch_ratio_fast"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("ends", [(-0.01, -0.005), (-0.005, -0.01), (0.004, -0.01)])
def test_gain_change_picks_the_worse_end_in_both_orders(tmp_path, ends):
    lines = transfer_lines(1, -0.95) + transfer_lines(0, -0.9, low_end=ends[0], high_end=ends[1])
    figures = write_figures.write_dc_figures(write_records(tmp_path, lines))
    assert figures["gain_change_pct_slow"] == pytest.approx(-1.0, rel=1e-6)


@pytest.mark.parametrize("swapped", [False, True])
def test_branch_ratio_picks_the_worse_range_in_both_orders(tmp_path, swapped):
    narrow, wide = (150e-6, 300e-6) if swapped else (300e-6, 150e-6)
    lines = transfer_lines(1, -0.95, branch=narrow) + transfer_lines(0, -0.9, branch=wide)
    figures = write_figures.write_dc_figures(write_records(tmp_path, lines))
    assert figures["branch_ratio"] == pytest.approx(3.0, rel=1e-9)


def test_a_non_inverting_buffer_fails(tmp_path):
    lines = transfer_lines(1, 0.95) + transfer_lines(0, -0.9)
    with pytest.raises(ValueError):
        write_figures.write_dc_figures(write_records(tmp_path, lines))


@pytest.mark.parametrize("fast, slow", [(0.25, 0.4), (0.4, 0.25)])
def test_steering_of_each_range_in_both_orders(tmp_path, fast, slow):
    lines = transfer_lines(1, -0.95, steer=fast) + transfer_lines(0, -0.9, steer=slow)
    figures = write_figures.write_dc_figures(write_records(tmp_path, lines))
    assert figures["steer_pct_fast"] == pytest.approx(100 * fast, rel=1e-9)
    assert figures["steer_pct_slow"] == pytest.approx(100 * slow, rel=1e-9)


def test_missing_point_fails(tmp_path):
    lines = transfer_lines(1, -0.95) + transfer_lines(0, -0.9)[1:]
    with pytest.raises(ValueError):
        write_figures.write_dc_figures(write_records(tmp_path, lines))


@pytest.mark.parametrize("bad", ["point 1 0.05 0.0495 x 1e-4 1e-4 0 0 1e-3 1e-3", "point 1 0.05", "dot 1 2 3",
                                 "point 1 0.05 0.0495 1e30 1e-4 1e-4 0 0 1e-3 1e-3",
                                 "point 1 0.05 0.0495 0.04 1e-4 1e-4 0 0 1e-3 0"])
def test_garbled_or_failed_point_fails(tmp_path, bad):
    lines = transfer_lines(1, -0.95) + transfer_lines(0, -0.9) + [bad]
    with pytest.raises(ValueError):
        write_figures.write_dc_figures(write_records(tmp_path, lines))


def settle_lines(errors_mv, last_mv=1.0):
    """Records of both directions, each cell the last value plus its error (mV)."""
    lines = ["supply 1.7"]
    for direction, errors in errors_mv.items():
        for cell in range(16):
            error = errors[cell] if cell < len(errors) else 0.0
            lines.append(f"value {direction}_{cell} {(last_mv + error) / 1000}")
    return lines


def test_range_settle_known_answer(tmp_path):
    lines = settle_lines({"to_slow": [0.2, 0.03], "to_fast": [-0.1, 0.0, 0.06]})
    figures = write_figures.range_settle_figures(write_records(tmp_path, lines))
    assert figures["to_slow_first_mv"] == pytest.approx(0.2)
    assert figures["to_fast_first_mv"] == pytest.approx(-0.1)
    assert figures["settle_mv"] == pytest.approx(0.2)
    assert figures["held_mv"] == pytest.approx(0.06)
    assert figures["settle_delay_ns"] == pytest.approx(63.0)


@pytest.mark.parametrize("order", [("to_slow", "to_fast"), ("to_fast", "to_slow")])
def test_range_settle_picks_the_worse_direction_in_both_orders(tmp_path, order):
    lines = settle_lines({order[0]: [-0.08, 0.01], order[1]: [0.03, -0.02]})
    figures = write_figures.range_settle_figures(write_records(tmp_path, lines))
    assert figures["settle_mv"] == pytest.approx(0.08)
    assert figures["held_mv"] == pytest.approx(0.02)
    assert figures["settle_delay_ns"] == pytest.approx(31.0)


def test_range_settle_missing_cell_fails(tmp_path):
    lines = [line for line in settle_lines({"to_slow": [], "to_fast": []}) if "to_fast_7 " not in line]
    with pytest.raises(ValueError):
        write_figures.range_settle_figures(write_records(tmp_path, lines))


def test_range_settle_failed_measure_fails(tmp_path):
    lines = settle_lines({"to_slow": [], "to_fast": []})
    lines[5] = "value to_slow_4 1e30"
    with pytest.raises(ValueError):
        write_figures.range_settle_figures(write_records(tmp_path, lines))
