import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import trim  # noqa: E402


def test_half_step_against_the_code():
    assert trim.calibrate(10.2, -0.75, half_sign=1.0) == 10
    assert trim.calibrate(10.2, -0.75, half_sign=-1.0) == 9


def test_half_step_brackets_a_zero_near_the_next_code():
    assert trim.calibrate(63.95, 0.02) == 64


def test_offset_cancels_in_both_orders():
    assert trim.calibrate(40.3, 3.0) == trim.calibrate(40.3, -3.0) == 40


def test_worst_residual_within_three_quarters():
    fractions = np.arange(0.05, 0.951, 0.05)
    zeros = np.concatenate([base + fractions for base in (5, 63, 100)])
    offsets = [0.0, 0.4, -0.4, 5.0, -5.0]
    assert np.abs(trim.residuals(zeros, offsets)).max() <= 0.75
    assert np.abs(trim.residuals(zeros, offsets, half_sign=-1.0)).max() > 1.0


def test_repeats_round_once():
    assert trim.calibrate(20.5, 0.0, repeats=4) in (20, 21)
    assert trim.calibrate(127.9, 0.0) == 127
    assert trim.calibrate(-3.0, 0.0) == 0


def test_frozen_noise_is_not_averaged():
    frozen = trim.noisy_residuals(40.3, 0.4, 1.0, 4, 200, True, 11)
    fresh = trim.noisy_residuals(40.3, 0.4, 1.0, 4, 200, False, 11)
    assert np.std(frozen) > 1.5 * np.std(fresh)


def test_garbled_input_fails():
    with pytest.raises(TypeError):
        trim.calibrate("ten", 0.0)
