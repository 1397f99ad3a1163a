import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import model_records  # noqa: E402

MODEL = {"inl_fast_pct": 0.0031, "inl_slow_pct": 0.0164, "gain_fast": -0.9537, "gain_slow": -0.9219,
         "lsb_mv": 0.48}
NOISE = {"write_uv": 272.0, "read_uv": 284.0, "reset_uv": 63.0, "total_uv": 398.0}


@pytest.fixture(autouse=True)
def few_trials(monkeypatch):
    monkeypatch.setattr(model_records, "TRIALS", 5)


def spec_folder(tmp_path, model=MODEL, noise=NOISE):
    for corner in model_records.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in model.items()))
        folder = tmp_path / "noise" / f"{corner}_temp_85"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in noise.items()))
    return tmp_path


def test_switch_kt_c_and_path_at_85_c():
    rows = {term: value for term, value, _ in model_records.noise_budget(NOISE)}
    switch = math.sqrt(2 * 1.380649e-23 * 358.15 / 0.5e-12) * 1e6
    assert rows["switch kT/C"] == pytest.approx(switch, rel=1e-6)
    assert switch == pytest.approx(140.6, abs=0.1)
    assert rows["write resistors and OTA, not separated"] == pytest.approx(math.sqrt(272.0 ** 2 - switch ** 2))


def test_noiseless_pedestal_stays_within_three_quarters_of_a_step():
    residual = model_records.pedestal(0.5, 0.0, 0.0, 4)
    assert np.max(np.abs(residual)) <= 0.75 * 0.5 + 1e-12
    assert np.max(np.abs(residual)) > 0.25 * 0.5
    assert np.max(np.abs(model_records.pedestal(0.5, 400.0, 0.0, 4))) > np.max(np.abs(residual))


def test_records_name_the_run_and_the_figures(tmp_path):
    text = model_records.records("test run", spec_folder(tmp_path))
    assert "test run" in text
    assert "0.0164" in text and "0.0031" in text
    assert "| " not in text
    assert text.count("model bench, ") == len(model_records.CORNERS)


def test_missing_model_log_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "model" / "ff_cold" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        model_records.records("test run", spec)


def test_missing_noise_figure_fails(tmp_path):
    noise = {name: value for name, value in NOISE.items() if name != "total_uv"}
    with pytest.raises(ValueError):
        model_records.records("test run", spec_folder(tmp_path, noise=noise))


def test_garbled_model_value_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "model" / "tt" / "command.log").write_text("inl_fast_pct = fast\n")
    with pytest.raises(ValueError):
        model_records.records("test run", spec)
