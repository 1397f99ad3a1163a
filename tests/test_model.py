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
import trim  # noqa: E402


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

def test_search_against_a_known_zero():
    assert np.allclose(line.pedestal_trials([40.3], 0.5, 0.0, 1, 20, 1), -0.3 * 0.5)
    assert np.allclose(line.pedestal_trials([63.95], 0.5, 0.0, 4, 2, 1), 0.05 * 0.5)


def test_offsets_stay_within_three_quarters_of_a_step():
    zeros = 40 + np.arange(20) / 20
    residual = line.pedestal_trials(zeros, 0.5, 0.0, 1, 2000, 4, offset_mv=1.5)
    assert np.max(np.abs(residual)) <= 0.75 * 0.5 + 1e-9
    assert np.max(np.abs(residual)) > 0.7 * 0.5


def test_noise_spreads_the_pedestal():
    quiet = line.pedestal_trials([40.3], 0.5, 0.0, 4, 200, 3)
    noisy = line.pedestal_trials([40.3], 0.5, 0.25, 4, 200, 3)
    assert np.ptp(quiet) == 0.0 and np.std(noisy) > 0.05


def test_vector_search_matches_the_logic_model():
    rng = np.random.default_rng(5)
    zeros, offsets = rng.uniform(-2.0, 130.0, 500), rng.normal(0.0, 4.0, 500)
    quiet = np.zeros(500)
    for pairs in (1, 2, 4):
        codes = trim.calibrate_lines(zeros, offsets, quiet, np.zeros((500, 16)), quiet, np.zeros, pairs)
        assert list(codes) == [trim.calibrate(zero, offset, pairs) for zero, offset in zip(zeros, offsets)]


def test_carry_dnl_moves_a_zero_just_below_the_carry():
    # zero 63.6: an ideal DAC gives code 64 (+0.4 LSB); a carry 0.5 LSB wide
    # gives 63 (-0.6 LSB), and one 0.5 LSB narrow gives 64 at level 63.5 (-0.1 LSB)
    quiet = np.zeros(3)
    steps = np.array([0.0, 0.5, -0.5])
    codes = trim.calibrate_lines(np.full(3, 63.6), quiet, quiet, np.zeros((3, 16)), steps, np.zeros)
    assert list(codes) == [64, 63, 64]
    residual = line.pedestal_trials([63.6], 0.5, 0.0, 1, 50, 2, samples=[(0.5, 0.0)])
    assert set(np.round(residual, 9)) == {-0.3, -0.05}


def test_cells_read_by_the_search_move_the_code():
    # the 14 decisions of one pair read cells 0 to 13, each 0.6 LSB above the mean
    cells = np.array([[0.6] * 14 + [-4.2] * 2])
    quiet = np.zeros(1)
    assert trim.calibrate_lines([40.9], quiet, quiet, np.zeros((1, 16)), quiet, np.zeros)[0] == 41
    assert trim.calibrate_lines([40.9], quiet, quiet, cells, quiet, np.zeros)[0] == 40
    assert trim.calibrate_lines([40.9], quiet, quiet, -cells, quiet, np.zeros)[0] == 41


def test_swap_residual_shifts_the_code():
    quiet = np.zeros(1)
    codes = [trim.calibrate_lines([40.2], quiet, [residual], np.zeros((1, 16)), quiet, np.zeros)[0]
             for residual in (0.0, 0.6, -0.6)]
    assert codes == [40, 41, 40]


def test_cell_pedestals_have_the_given_spread():
    cells = line.cell_pedestals(np.random.default_rng(1), 3, np.array([0.1, 0.07, 0.0]))
    assert np.allclose(cells.mean(axis=1), 0.0)
    assert np.allclose(np.sqrt(np.mean(cells ** 2, axis=1)), [0.1, 0.07, 0.0])


def test_pedestal_inputs_out_of_range_fail():
    with pytest.raises(ValueError):
        line.pedestal_trials([40.3], 0.0, 0.1, 1, 3, 1)
    with pytest.raises(ValueError):
        line.pedestal_trials([], 0.5, 0.1, 1, 3, 1)
    with pytest.raises(ValueError):
        trim.calibrate_lines([40.3], [0.0], [0.0], np.zeros((1, 15)), [0.0], np.zeros)


def test_pedestal_is_repeatable():
    first = line.pedestal_trials([63.2, 63.7], 0.5, 0.2, 4, 50, 7, 2.0, (0.01,), ((0.09, 0.1),))
    again = line.pedestal_trials([63.2, 63.7], 0.5, 0.2, 4, 50, 7, 2.0, (0.01,), ((0.09, 0.1),))
    assert np.array_equal(first, again)


# noise

def test_kt_c_of_half_a_picofarad():
    assert line.thermal_kt_c(0.5e-12, 300.0) == pytest.approx(91.0e-6, rel=1e-2)
    assert math.sqrt(2) * line.thermal_kt_c(0.5e-12, 273.15 + 85) == pytest.approx(140.6e-6, abs=0.1e-6)


def test_power_law_segments_integrate_exactly():
    assert line.integrate_power([1e3, 1e6], [1.0, 1e-3]) == pytest.approx(1e3 * math.log(1e3))
    assert line.integrate_power([1e3, 2e3], [2.0, 2.0]) == pytest.approx(2e3)
    with pytest.raises(ValueError):
        line.integrate_power([2e3, 1e3], [1.0, 1.0])


def test_noise_of_a_single_pole():
    frequency, response = single_pole(100e6)
    transfer = line.fit_transfer(frequency, response, zeros=0, poles=1)
    white = 10e-9
    assert line.shaped_noise(transfer, white) == pytest.approx(white * math.sqrt(math.pi / 2 * 100e6), rel=1e-3)
    # a second pole at 50 MHz: (pi/2) a b / (a + b)
    expected = white * math.sqrt(math.pi / 2 * 100e6 * 50e6 / 150e6)
    assert line.shaped_noise(transfer, white, pole=50e6) == pytest.approx(expected, rel=1e-3)
    grid = np.logspace(3, 11, 400)
    power = white ** 2 / (1 + (grid / 100e6) ** 2)
    assert math.sqrt(line.integrate_power(grid, power)) == pytest.approx(white * math.sqrt(math.pi / 2 * 100e6),
                                                                        rel=1e-3)


def test_flicker_adds_its_own_integral():
    frequency, response = single_pole(100e6)
    transfer = line.fit_transfer(frequency, response, zeros=0, poles=1)
    white, corner = 5e-9, 1e6
    flicker = white ** 2 * corner * math.log(1e6 / 1e3)
    total = line.shaped_noise(transfer, white, corner=corner, high=1e6) ** 2
    assert total == pytest.approx(white ** 2 * (1e6 - 1e3) + flicker, rel=2e-3)


def test_noise_fits_recover_known_shapes():
    frequency = np.logspace(3, 10, 71)
    _, response = single_pole(450e6)
    transfer = line.fit_transfer(np.logspace(6, 10, 81), single_pole(450e6)[1], zeros=0, poles=1)
    path = np.abs(transfer.response(frequency) / transfer.dc)
    resistors = 17e-9 / np.sqrt(1 + (frequency / 50e6) ** 2) * path
    level, pole, error = line.fit_noise_shape(frequency, resistors, transfer, 450e6, False)
    assert (level, pole) == (pytest.approx(17e-9, rel=1e-4), pytest.approx(50e6, rel=1e-4)) and error < 0.01
    ota = 6.7e-9 * np.sqrt(1 + (5e6 / frequency) ** 0.87) * path
    white, corner, slope, error = line.fit_noise_shape(frequency, ota, transfer, 225e6, True)
    assert white == pytest.approx(6.7e-9, rel=1e-4) and corner == pytest.approx(5e6, rel=1e-3)
    assert slope == pytest.approx(0.87, rel=1e-3) and error < 0.01
    with pytest.raises(ValueError):
        line.fit_noise_shape(frequency, np.where(frequency > 1e6, 0.0, ota), transfer, 225e6, True)


def test_reset_noise_of_a_known_bus():
    # 0.1 pF a side at 85 C onto 0.5 pF cells: sqrt(2 k T C) / Cs
    assert line.reset_noise(0.1e-12, 0.5e-12, 358.15) == pytest.approx(62.90e-6, abs=0.01e-6)
    assert line.reset_noise(0.2e-12, 0.5e-12, 358.15) == pytest.approx(math.sqrt(2) * 62.90e-6, abs=0.01e-6)
    assert line.reset_noise(0.1e-12, 0.25e-12, 358.15) == pytest.approx(2 * 62.90e-6, abs=0.01e-6)
    with pytest.raises(ValueError):
        line.reset_noise(0.0, 0.5e-12, 300.0)


def test_white_noise_over_an_integration_time():
    frequency = np.logspace(3, 12, 91)
    for duration in (100e-12, 400e-12):
        rms = line.integrated_noise(frequency, np.full(91, 5e-9), duration)
        assert rms == pytest.approx(5e-9 / math.sqrt(2 * duration), rel=1e-3)


def test_single_pole_noise_over_an_integration_time():
    # the mean over T of noise with correlation time tau has the variance
    # 2 s^2 (tau/T) (1 - (tau/T) (1 - exp(-T/tau)))
    frequency = np.logspace(3, 12, 91)
    level, pole, duration = 5e-9, 1e9, 200e-12
    density = level / np.sqrt(1 + (frequency / pole) ** 2)
    variance = level ** 2 * math.pi / 2 * pole
    ratio = 1 / (2 * math.pi * pole) / duration
    expected = math.sqrt(2 * variance * ratio * (1 - ratio * (1 - math.exp(-1 / ratio))))
    assert line.integrated_noise(frequency, density, duration) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("frequency, density, duration", [
    ([1e3, 1e6, 1e9], [5e-9, 5e-9], 200e-12),
    ([1e3, 1e6, 1e9], [5e-9, 0.0, 5e-9], 200e-12),
    ([1e6, 1e3, 1e9], [5e-9, 5e-9, 5e-9], 200e-12),
    ([1e3, 1e6, 1e9], [5e-9, 5e-9, 5e-9], 0.0),
])
def test_integrated_noise_refuses_bad_input(frequency, density, duration):
    with pytest.raises(ValueError):
        line.integrated_noise(frequency, density, duration)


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


# noise run of the model bench

def write_raw(path, names, values, flags="real", count=None):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())
    return path


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise.m.xline.xcore.x27.msky130_fd_pr__nfet_01v8",
               "onoise.m.xline.xcore.x27.msky130_fd_pr__nfet_01v8.id",
               "onoise.m.xline.xcore.x439.msky130_fd_pr__nfet_01v8_lvt",
               "onoise_r.xline.xcore.x148.x0.rbody", "onoise_r.xline.xcore.x148.x0.rbody_thermal",
               "onoise.m.xline.xread.xm1.msky130_fd_pr__nfet_01v8", "onoise_rinp", "onoise_rinp_thermal"]


def noise_values(total_scale=1.0):
    frequency = np.array([1e3, 1e6, 1e9])
    ota, switch, resistor, read, source = 3e-9, 2e-9, 12e-9, 1e-9, 0.9e-9
    total = total_scale * math.sqrt(ota ** 2 + switch ** 2 + resistor ** 2 + read ** 2 + source ** 2)
    row = [1.0, total, ota, ota, switch, resistor, resistor, read, source, source]
    return np.array([[value] + row for value in frequency])


def test_raw_file_is_read(tmp_path):
    values = noise_values()
    names, read = spice.read_raw(write_raw(tmp_path / "noise.raw", NOISE_NAMES, values))
    assert names == NOISE_NAMES and np.array_equal(read, values)


@pytest.mark.parametrize("change", ["flags", "count", "short", "marker"])
def test_garbled_raw_file_fails(tmp_path, change):
    values = noise_values()
    path = write_raw(tmp_path / "noise.raw", NOISE_NAMES, values, flags="complex" if change == "flags" else "real",
                     count=len(NOISE_NAMES) + 1 if change == "count" else None)
    if change == "short":
        path.write_bytes(path.read_bytes()[:-8])
    if change == "marker":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    with pytest.raises(ValueError):
        spice.read_raw(path)


def test_noise_parts_by_device():
    frequency, parts = bench.noise_parts(NOISE_NAMES, noise_values(), {"x439"})
    assert np.allclose(frequency, [1e3, 1e6, 1e9])
    assert np.allclose(parts["ota"], 3e-9) and np.allclose(parts["switches"], 2e-9)
    assert np.allclose(parts["resistors"], 12e-9)
    assert np.allclose(parts["rest"], math.hypot(1e-9, 0.9e-9))


def test_noise_parts_must_add_up():
    with pytest.raises(ValueError):
        bench.noise_parts(NOISE_NAMES, noise_values(1.05), {"x439"})
    with pytest.raises(ValueError):
        bench.noise_parts(NOISE_NAMES, noise_values(), {"x12"})
    names = NOISE_NAMES[:3] + ["onoise.d.xline.xcore.x5.dsky130_fd_pr__diode"] + NOISE_NAMES[4:]
    with pytest.raises(ValueError):
        bench.noise_parts(names, noise_values(), {"x439"})


CORE = """.subckt bonsam_core vdd vss inp inn
+ wr0 smp0
X27 vss a_1# a_2# vss sky130_fd_pr__nfet_01v8 ad=0.5 w=4 l=0.25
X439 vcm a_3# x0_bp vcm sky130_fd_pr__nfet_01v8_lvt ad=0.5 w=2 l=0.15
X141 wbp a_4# x0_ap vcm sky130_fd_pr__nfet_01v8_lvt
X148 xwrite_gn inn vss sky130_fd_pr__res_high_po_1p41 l=18.35
X9 x0_ap x0_bp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
.ends bonsam_core
"""


def test_cell_switches_of_an_extracted_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    assert bench.cell_switches(path) == {"x439", "x141"}
    path.write_text(".subckt bonsam_core vdd vss\nxwrite vdd vss wbp wbn bonsam_wbuf\n"
                    "x0 vdd vss wbp wbn bonsam_cell\nx1 vdd vss wbp wbn bonsam_cell\n.ends\n")
    assert bench.cell_switches(path) == {"x0"}
    path.write_text(CORE.replace("x0_ap", "x1_ap").replace("x0_bp", "x1_bp"))
    with pytest.raises(ValueError):
        bench.cell_switches(path)


def test_bench_noise_terms():
    frequency = np.logspace(3, 10, 71)
    transfer = line.fit_transfer(*single_pole(450e6), zeros=0, poles=1)
    path = np.abs(transfer.response(frequency) / transfer.dc)
    parts = {"resistors": 17e-9 / np.sqrt(1 + (frequency / 50e6) ** 2) * path,
             "ota": 6.7e-9 * np.sqrt(1 + (5e6 / frequency) ** 0.87) * path,
             "switches": 3e-9 * path, "rest": 1e-9 * path}
    terms = bench.fit_noise(frequency, parts, transfer, 300.0)
    assert terms["switch_ktc_uv"] == pytest.approx(1e6 * math.sqrt(2 * 1.380649e-23 * 300.0 / 0.5e-12))
    assert terms["write_res_uv"] == pytest.approx(1e6 * 17e-9 * math.sqrt(math.pi / 2 * 50e6 * 450e6 / 500e6),
                                                  rel=1e-3)
    assert terms["write_res_uv"] == pytest.approx(terms["run_res_uv"], rel=1e-2)
    assert terms["write_ota_uv"] == pytest.approx(terms["run_ota_uv"], rel=2e-2)
    assert terms["noise_temp_c"] == pytest.approx(26.85)


READ_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
              "onoise.m.xline.xread.xmn1.msky130_fd_pr__nfet_01v8",
              "onoise.m.xline.xread.xmn1.msky130_fd_pr__nfet_01v8.id",
              "onoise_r.xline.xread.xrs1.x0.rbody",
              "onoise.m.xline.xtrim.xm6.msky130_fd_pr__nfet_01v8",
              "onoise.m.xline.xcore.x342.msky130_fd_pr__nfet_01v8_lvt",
              "onoise.m.xline.xcompare.xmtn1.msky130_fd_pr__nfet_01v8_lvt", "onoise_rinp"]


def read_values(total_scale=1.0):
    frequency = np.array([1e3, 1e6, 1e9])
    amplifier, resistor, dac, core, compare, source = 130e-9, 4e-9, 50e-9, 40e-9, 20e-9, 1e-9
    total = total_scale * math.sqrt(amplifier ** 2 + resistor ** 2 + dac ** 2 + core ** 2 + compare ** 2
                                    + source ** 2)
    row = [1.0, total, amplifier, amplifier, resistor, dac, core, compare, source]
    return np.array([[value] + row for value in frequency])


def test_read_noise_parts_by_block():
    frequency, parts = bench.read_noise_parts(READ_NAMES, read_values())
    assert np.allclose(parts["amplifier"], math.hypot(130e-9, 4e-9))
    assert np.allclose(parts["dac"], 50e-9) and np.allclose(parts["core"], 40e-9)
    assert np.allclose(parts["rest"], math.hypot(20e-9, 1e-9))
    terms = bench.read_noise(frequency, parts)
    assert terms["read_dac_uv"] == pytest.approx(1e6 * 50e-9 * math.sqrt(1e9 - 1e3))
    assert terms["read_uv"] == pytest.approx(1e6 * read_values()[0, 2] * math.sqrt(1e9 - 1e3))


def test_read_noise_parts_must_add_up_and_hold_the_amplifier():
    with pytest.raises(ValueError):
        bench.read_noise_parts(READ_NAMES, read_values(1.05))
    with pytest.raises(ValueError):
        bench.read_noise_parts(READ_NAMES[:2] + ["onoise_total"] + READ_NAMES[3:], read_values())
    with pytest.raises(ValueError):
        bench.read_noise_parts([name.replace("xread", "xcompare") for name in READ_NAMES], read_values())


def bus_file(tmp_path, text):
    path = tmp_path / "bus.txt"
    path.write_text(text)
    return path


def test_bus_capacitance_from_a_known_admittance(tmp_path):
    # 121 fF and 2.8 kOhm a side; the differential voltage is twice that of a side
    voltage = 2 / (1 / 2.8e3 + 2j * math.pi * 1e8 * 121e-15)
    path = bus_file(tmp_path, f" frequency bus\n1e8 {voltage.real:.9e} {voltage.imag:.9e}\n")
    assert bench.bus_capacitance(path) == pytest.approx(121e-15, rel=1e-6)


@pytest.mark.parametrize("text", [
    " frequency bus\n1e8 5.0e2 1.0e2\n",
    " frequency bus\n1e8 5.0e2 -1.0e2\n1e9 5.0e2 -1.0e2\n",
    " frequency bus\n1e8 5.0e2\n",
    " frequency bus\n1e8 5.0e2 garbled\n",
    " frequency cell\n1e8 5.0e2 -1.0e2\n",
])
def test_bad_bus_runs_fail(tmp_path, text):
    with pytest.raises(ValueError):
        bench.bus_capacitance(bus_file(tmp_path, text))


def test_missing_bus_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.bus_capacitance(tmp_path / "bus.txt")


def latch_vectors(clock_rise=True, late_side="b"):
    time = np.arange(0.0, 1.5e-9, 1e-12)
    ramp = np.clip((time - 0.5e-9) / 0.15e-9, 0.0, 1.0) * 1.8
    clock = ramp if clock_rise else 1.8 - ramp
    # the clock crosses 0.9 V at 575 ps; one latch nmos turns on 200 ps later
    early = -1.0 + np.clip(time - 0.575e-9, 0.0, None) / 0.2e-9
    late = early - 0.05
    gate = np.where(time < 0.575e-9, 0.9, 0.8)
    drive = {"drive_a": early, "drive_b": late} if late_side == "b" else {"drive_a": late, "drive_b": early}
    return {"scale": time, "clock": clock, "gate": gate, **drive}


def test_latch_window_from_the_clock_to_the_first_latch_nmos():
    for side in ("a", "b"):
        duration, gate = bench.latch_window(latch_vectors(late_side=side), 1.8)
        assert duration == pytest.approx(200e-12, abs=0.5e-12)
        assert gate == pytest.approx(0.8, abs=1e-3)


def test_latch_window_refuses_a_falling_clock_and_a_latch_already_on():
    with pytest.raises(ValueError):
        bench.latch_window(latch_vectors(clock_rise=False), 1.8)
    vectors = latch_vectors()
    vectors["drive_a"] = vectors["drive_a"] + 1.5
    with pytest.raises(ValueError):
        bench.latch_window(vectors, 1.8)
    vectors = latch_vectors()
    vectors["drive_a"] = np.minimum(vectors["drive_a"], -0.1)
    vectors["drive_b"] = np.minimum(vectors["drive_b"], -0.1)
    with pytest.raises(ValueError):
        bench.latch_window(vectors, 1.8)


def test_comparator_noise_terms():
    frequency = np.logspace(3, 12, 91)
    pole = 1 / (2 * math.pi * 200 * 135e-15)
    # kT/C of 135 fF a side, as the hold switches of 200 Ohm leave it
    level = math.sqrt(4 * 1.380649e-23 * 300.0 * 2 * 200)
    hold = level / np.sqrt(1 + (frequency / pole) ** 2)
    terms = bench.comparator_noise((frequency, hold), (frequency, np.full(91, 7.5e-9)), 200e-12, 300.0)
    expected_hold = math.sqrt(2 * 1.380649e-23 * 300.0 / 135e-15)
    assert terms["cmp_hold_uv"] == pytest.approx(1e6 * expected_hold, rel=5e-3)
    assert terms["cmp_hold_ff"] == pytest.approx(135, rel=1e-2)
    assert terms["cmp_pair_uv"] == pytest.approx(1e6 * 7.5e-9 / math.sqrt(400e-12), rel=1e-3)
    assert terms["cmp_noise_uv"] == pytest.approx(math.hypot(terms["cmp_hold_uv"], terms["cmp_pair_uv"]))
    assert terms["cmp_integration_ps"] == pytest.approx(200)
