import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import line  # noqa: E402
import spice  # noqa: E402
import model as bench  # noqa: E402


def single_pole(bandwidth, gain=-0.95):
    frequency = np.logspace(6, 10, 81)
    return frequency, gain / (1 + 1j * frequency / bandwidth)


# write path response

def test_single_pole_bandwidth():
    for bandwidth in (150e6, 300e6):
        frequency, response = single_pole(bandwidth)
        transfer = line.fit_transfer(frequency, response, zeros=0, poles=1)
        assert transfer.bandwidth() == pytest.approx(bandwidth, rel=1e-3)
        assert transfer.dc == pytest.approx(-0.95, rel=1e-6)


def test_fit_takes_the_lowest_order_that_holds():
    frequency, response = single_pole(200e6)
    transfer, error = line.fit_response(frequency, response, 0.05)
    assert len(transfer.denominator) == 2 and error < 1e-6
    second = response / (1 + 1j * frequency / 900e6)
    transfer, error = line.fit_response(frequency, second, 0.05)
    assert len(transfer.denominator) == 3
    assert line.fit_error_db(transfer, frequency, second)[1] < 0.5


def test_single_pole_step_response():
    frequency, response = single_pole(100e6)
    transfer = line.fit_transfer(frequency, response, zeros=0, poles=1)
    tau = 1 / (2 * math.pi * 100e6)
    grid, output = transfer.filter([0.0, 1e-9, 1.001e-9, 20e-9], [0.0, 0.0, 1.0, 1.0])
    assert np.interp(1.001e-9 + tau, grid, output) == pytest.approx(1 - math.exp(-1), abs=5e-3)
    assert output[-1] == pytest.approx(1.0, abs=1e-4)


def test_unstable_fit_fails():
    with pytest.raises(ValueError):
        line.Transfer([1.0], [1.0, -1.0])


def test_loop_gain_from_gain_error():
    assert line.loop_gain(-0.95) == pytest.approx(19.0)
    assert line.closed_loop_gain(19.0) == pytest.approx(-0.95)
    with pytest.raises(ValueError):
        line.loop_gain(0.95)


# dc transfer

def test_inl_of_a_square_law():
    inputs = np.linspace(-0.5, 0.5, 21)
    curve = line.Curve(inputs, inputs + 0.01 * inputs ** 2)
    assert line.inl_pct(curve) == pytest.approx(0.25, rel=1e-3)


def test_inl_of_a_cubic_law():
    inputs = np.linspace(-0.5, 0.5, 21)
    curve = line.Curve(inputs, -(inputs + 0.05 * inputs ** 3))
    expected = 100 * 0.05 / (6 * math.sqrt(12)) / (1 + 0.05 / 4)
    assert line.inl_pct(curve) == pytest.approx(expected, rel=1e-3)


def test_line_inl_takes_the_worse_range_in_both_orders():
    inputs = np.linspace(-0.5, 0.5, 21)
    straight = line.Curve(inputs, -inputs)
    bent = line.Curve(inputs, -(inputs + 0.01 * inputs ** 2))
    read = np.array([0.0, 0.0, 1.0, 0.0])
    for fast, slow in ((straight, bent), (bent, straight)):
        inl = bench.line_inl({"fast": fast, "slow": slow}, read)
        assert max(inl.values()) == pytest.approx(0.25, rel=1e-3)


def test_curve_refuses_a_fold_and_an_input_outside():
    inputs = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(ValueError):
        line.Curve(inputs, inputs ** 2)
    with pytest.raises(ValueError):
        line.Curve(inputs, inputs)(0.6)


def test_read_fit_recovers_gain_and_offset():
    cells = np.array([-0.48, -0.24, 0.0, 0.24, 0.48])
    read, residual = line.fit_read(cells, 0.002 + 0.99 * cells)
    assert np.polyval(np.polyder(read), 0.0) == pytest.approx(0.99)
    assert np.polyval(read, 0.0) == pytest.approx(0.002)
    assert residual < 1e-12
    with pytest.raises(ValueError):
        line.fit_read(cells, 0.4 * cells)


# sampling and the pulse comparison

def test_aperture_finds_a_known_delay():
    frequency, response = single_pole(300e6, gain=1.0)
    transfer = line.fit_transfer(frequency, response, zeros=0, poles=1)
    curve = line.Curve(np.linspace(-0.5, 0.5, 11), np.linspace(-0.5, 0.5, 11))
    read = np.array([0.0, 0.0, 1.0, 0.0])
    times = np.array([0.0, 10e-9, 30e-9])
    values = np.array([-0.45, -0.45, 0.45])
    grid, output = transfer.filter(times, values)
    for delay in (150e-12, -80e-12):
        target = float(np.interp(20e-9 + delay, grid, output))
        found = line.aperture(transfer, curve, read, times, values, 20e-9, target)
        assert found == pytest.approx(delay, abs=1e-12)


def test_peak_error_for_a_pulse_of_either_sign():
    predicted = np.array([0.38, 0.2, -0.36, 0.1, 0.38])
    reads = predicted.copy()
    reads[2] = -0.3526
    assert line.peak_error_pct(reads, predicted, 0.38) == pytest.approx(100 * 0.0074 / 0.74)
    assert line.peak_error_pct(-reads, -predicted, -0.38) == pytest.approx(100 * 0.0074 / 0.74)
    assert line.peak_error_pct(predicted, reads, 0.38) == pytest.approx(100 * 0.0074 / 0.7326)


def test_peak_error_needs_a_pulse():
    flat = np.full(5, 0.38)
    with pytest.raises(ValueError):
        line.peak_error_pct(flat, flat, 0.38)


def test_pulse_phases_step_down_one_ns_a_cell():
    schedule = bench.pulse_schedule()
    starts = [time for time, value in schedule["inputs"][1:-1:len(bench.PULSE_SHAPE)]]
    phases = np.array(schedule["strobes"]) - np.array(starts)
    assert np.allclose(phases, bench.FIRST_PHASE - np.arange(bench.CELLS))
    assert np.allclose(np.diff(schedule["reads"]), bench.READ_SLOT)


def test_legs_cancel_the_lag_behind_a_triangle():
    schedule = bench.block_schedule()
    rising, falling = schedule["crossings"]["fast"]
    transfer = lambda value: -0.95 * value - 0.02 * value ** 3
    times = np.linspace(0, schedule["stop"], 200001)
    inputs = [(time, value) for time, value in schedule["inputs"]]
    drive = np.interp(times - 0.5, [time for time, _ in inputs], [value for _, value in inputs])
    curve = bench.leg_transfer(times * bench.NS, transfer(drive), rising, falling)
    assert np.allclose(curve(bench.TRANSFER_LEVELS), transfer(bench.TRANSFER_LEVELS), atol=2e-5)
    assert np.all(np.abs(transfer(np.interp(rising, times, drive)) - transfer(bench.TRANSFER_LEVELS)) > 1e-3)


def test_block_reads_come_before_the_pulse():
    schedule = bench.block_schedule()
    pulse = bench.pulse_schedule(schedule["stop"])
    assert max(schedule["taken"]) < pulse["writes"][0]
    assert schedule["fast"][0][0] < min(min(schedule["crossings"]["fast"][0]), schedule["tracked"][0])
    code_up = schedule["code"][0][0]
    assert schedule["taken"][-2] < code_up < schedule["taken"][-1] - bench.SETTLE + 1e-9
    times = [time for time, _ in schedule["inputs"] + pulse["inputs"]]
    assert np.all(np.diff(times) > 0)


# pedestal

def test_search_against_a_known_zero_and_offset():
    for offset in (3.0, -3.0, 0.0):
        residual = line.pedestal_trials(40.3, 0.5e-3, offset, 0.0, 1, 3, 1)
        assert np.allclose(residual, -0.3 * 0.5e-3)
    assert np.allclose(line.pedestal_trials(63.95, 0.5e-3, 0.02, 0.0, 4, 2, 1), 0.05 * 0.5e-3)


def test_noise_spreads_the_pedestal():
    quiet = line.pedestal_trials(40.5, 0.5e-3, 0.4, 0.0, 4, 200, 3)
    noisy = line.pedestal_trials(40.5, 0.5e-3, 0.4, 0.5, 4, 200, 3)
    assert np.allclose(quiet, quiet[0])
    assert np.std(noisy) > 0.1e-3


# noise

def test_kt_c_of_half_a_picofarad():
    assert line.thermal_kt_c(0.5e-12, 300.0) == pytest.approx(91.0e-6, rel=1e-2)


def test_noise_bandwidth_of_a_single_pole():
    frequency, response = single_pole(100e6)
    transfer = line.fit_transfer(frequency, response, zeros=0, poles=1)
    assert line.noise_bandwidth(transfer) == pytest.approx(math.pi / 2 * 100e6, rel=1e-2)


# ngspice output

def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_vectors_are_read(tmp_path):
    path = write(tmp_path, " v-sweep cell\n-0.5 0.47\n0.0 0.0\n0.5 -0.47\n")
    vectors = spice.read_vectors(path, ["cell"])
    assert np.allclose(vectors["cell"], [0.47, 0.0, -0.47])
    path = write(tmp_path, " frequency cell\n1e6 -0.95 0.01\n2e6 -0.95 0.02\n")
    assert spice.read_vectors(path, ["cell"], complex_data=True)["cell"][1] == pytest.approx(-0.95 + 0.02j)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep cell\n",
    " v-sweep out\n-0.5 0.47\n0.5 -0.47\n",
    " v-sweep cell\n-0.5 0.47\n0.5 garbled\n",
    " v-sweep cell\n-0.5 0.47\n0.5\n",
    " v-sweep cell\n-0.5 0.47\n0.5 nan\n",
    " v-sweep cell\n0.5 0.47\n-0.5 -0.47\n",
])
def test_garbled_vectors_fail(tmp_path, text):
    with pytest.raises(ValueError):
        spice.read_vectors(write(tmp_path, text), ["cell"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_vectors(tmp_path / "absent.txt", ["cell"])


def test_values_must_all_be_measured(tmp_path):
    path = write(tmp_path, "gain = -0.95\nbw = 1e30\n")
    with pytest.raises(ValueError):
        spice.read_values(path, ["gain", "bw"])
    with pytest.raises(ValueError):
        spice.read_values(write(tmp_path, "gain = -0.95\n"), ["gain", "bw"])
    assert spice.read_values(write(tmp_path, "gain = -0.95\nbw = 4.6e8\n"), ["gain", "bw"])["bw"] == 4.6e8
