import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import model_records  # noqa: E402

MODEL = {"inl_fast_pct": 0.0031, "inl_slow_pct": 0.0164, "gain_fast": -0.9537, "gain_slow": -0.9219,
         "lsb_mv": 0.48, "noise_temp_c": 27, "noise_res_nv": 16.86, "noise_res_pole_mhz": 50.1,
         "noise_ota_nv": 6.71, "noise_ota_corner_mhz": 4.89, "noise_ota_slope": 0.87, "write_res_uv": 143.6,
         "write_ota_uv": 172.5, "switch_ktc_uv": 128.7, "run_res_uv": 143.7, "run_ota_uv": 174.1,
         "run_switch_uv": 98.3, "run_rest_uv": 30.2, "read_uv": 258.0, "read_amplifier_uv": 241.0,
         "read_dac_uv": 50.0, "read_core_uv": 49.0, "read_rest_uv": 23.0, "read_bus_ff": 121.1, "reset_uv": 63.3,
         "cmp_hold_uv": 247.0, "cmp_hold_ff": 135.0, "cmp_integration_ps": 192.0, "cmp_gate_v": 0.81,
         "cmp_pair_uv": 381.0, "cmp_noise_uv": 454.0}
NOISE = {"write_uv": 272.0, "read_uv": 284.0, "reset_uv": 63.0, "total_uv": 398.0}
# major-carry DNL that the trim_dac runs print at ss_hot, by sample
RUN_DNL = {1: 0.07, 2: 0.12}


def values_csv(corners=("tt", "ss_hot", "ss_cold", "ff_cold"), dnl_corners=("tt", "ff_cold")):
    rows = ["row,where,value,unit,netlist", 'comparator_offset,"tt, sigma of 8 samples",2.15,mV,schematic']
    for sample in (1, 2):
        rows.append(f"comparator_swap,tt sample {sample},{0.001 * sample},mV,schematic")
    for corner in corners:
        rows.append(f"trim_half_step,{corner},-0.49,,schematic")
        for sample in (1, 2):
            rows.append(f"cell_spread,{corner} sample {sample},{0.1 + 0.01 * sample},,schematic")
    for corner in dnl_corners:
        for sample in (1, 2):
            value = 0.05 * sample + (0.01 if corner == "ff_cold" else 0.0)
            rows.append(f"trim_dnl,{corner} sample {sample},{value},LSB,schematic")
    return "\n".join(rows) + "\n"


@pytest.fixture(autouse=True)
def few_trials(monkeypatch):
    monkeypatch.setattr(model_records, "TRIALS", 40)


def spec_folder(tmp_path, model=MODEL, noise=NOISE, values=None, run_dnl=RUN_DNL):
    for sample, value in run_dnl.items():
        folder = tmp_path / "trim_dac" / f"ss_hot_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"range_mv = 60.6\ndnl_carry_lsb = {value}\n")
    for corner in model_records.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in model.items()))
        folder = tmp_path / "noise" / f"{corner}_temp_85"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in noise.items()))
    (tmp_path / "values.csv").write_text(values_csv() if values is None else values)
    return tmp_path


def test_noise_budget_adds_the_model_terms():
    rows = {term: (value, run) for term, value, run, _ in model_records.noise_budget(MODEL)}
    assert rows["switch kT/C"] == (128.7, 98.3)
    assert rows["readout"][0] == 258.0 and rows["read reset kT/C"][0] == 63.3
    output = math.sqrt(143.6 ** 2 + 172.5 ** 2 + 128.7 ** 2 + 258.0 ** 2 + 63.3 ** 2)
    assert rows["output total"][0] == pytest.approx(output)
    assert rows["comparator hold kT/C"][0] == 247.0 and rows["comparator input pair"][0] == 381.0
    assert rows["decision total"][0] == pytest.approx(math.hypot(output, 454.0))
    assert model_records.decision_noise(MODEL) == pytest.approx(math.hypot(output, 454.0))


def test_mismatch_inputs(tmp_path):
    spec = spec_folder(tmp_path)
    table = model_records.read_table(spec / "values.csv")
    dnl = model_records.carry_dnl(table, spec)
    inputs, sources = model_records.mismatch_inputs(table, "tt", dnl)
    assert np.allclose(inputs["samples"], [(0.05, 0.11), (0.1, 0.12)])
    assert inputs["half_step"] == 0.49 and inputs["offset_mv"] == 2.15
    assert inputs["residuals_mv"] == [0.001, 0.002]
    inputs, sources = model_records.mismatch_inputs(table, "ss_hot", dnl)
    assert np.allclose(inputs["samples"], [(0.07, 0.11), (0.12, 0.12)])
    assert "trim_dac runs, ss_hot" in sources["dnl"]
    # the largest of each sample: ff_cold holds it on sample 1, ss_hot on sample 2
    inputs, sources = model_records.mismatch_inputs(table, "ss_cold", dnl)
    assert np.allclose(inputs["samples"], [(0.07, 0.11), (0.12, 0.12)])
    spec = spec_folder(tmp_path / "swapped", run_dnl={1: 0.05, 2: 0.09})
    dnl = model_records.carry_dnl(table, spec)
    inputs, sources = model_records.mismatch_inputs(table, "ss_cold", dnl)
    assert np.allclose(inputs["samples"], [(0.06, 0.11), (0.11, 0.12)])
    assert "largest of the tt, ss_hot and ff_cold figures" in sources["dnl"]


def test_noiseless_pedestal_stays_within_three_quarters_of_a_step():
    residual = model_records.pedestal(0.5, 0.0, 4)
    assert np.max(np.abs(residual)) <= 0.75 * 0.5 + 1e-12
    assert np.max(np.abs(residual)) > 0.25 * 0.5
    assert np.max(np.abs(model_records.pedestal(0.5, 400.0, 4))) > np.max(np.abs(residual))


def test_records_name_the_run_and_the_figures(tmp_path):
    text = model_records.records("test run", spec_folder(tmp_path))
    assert "test run" in text
    assert "0.0164" in text and "0.0031" in text
    assert "| " not in text
    assert text.count("model bench, write noise run") == 2 * len(model_records.CORNERS)
    assert text.count("model bench, read noise run") == len(model_records.CORNERS)
    assert "kT/C of the read input bus, 121 fF a side" in text
    assert "largest of the tt, ss_hot and ff_cold figures" in text
    assert "all but the comparator noise" in text


def test_missing_model_log_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "model" / "ff_cold" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        model_records.records("test run", spec)


def test_missing_noise_figure_fails(tmp_path):
    noise = {name: value for name, value in NOISE.items() if name != "total_uv"}
    with pytest.raises(ValueError):
        model_records.records("test run", spec_folder(tmp_path, noise=noise))


@pytest.mark.parametrize("missing", ["write_ota_uv", "read_uv", "reset_uv", "cmp_noise_uv"])
def test_missing_noise_term_of_the_model_fails(tmp_path, missing):
    model = {name: value for name, value in MODEL.items() if name != missing}
    with pytest.raises(ValueError):
        model_records.records("test run", spec_folder(tmp_path, model=model))


@pytest.mark.parametrize("log", ["range_mv = 60.6\n", "dnl_carry_lsb = wide\n",
                                 "dnl_carry_lsb = 0.07\ndnl_carry_lsb = 0.07\n"])
def test_missing_or_garbled_dnl_of_a_trim_dac_run_fails(tmp_path, log):
    spec = spec_folder(tmp_path)
    (spec / "trim_dac" / "ss_hot_sample_2" / "run.log").write_text(log)
    with pytest.raises(ValueError):
        model_records.records("test run", spec)


def test_trim_dac_runs_of_other_samples_fail(tmp_path):
    with pytest.raises(ValueError):
        model_records.records("test run", spec_folder(tmp_path, run_dnl={1: 0.07, 3: 0.12}))


def test_no_dnl_at_any_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        model_records.records("test run", spec_folder(tmp_path, values=values_csv(dnl_corners=()), run_dnl={}))


def test_garbled_model_value_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "model" / "tt" / "command.log").write_text("inl_fast_pct = fast\n")
    with pytest.raises(ValueError):
        model_records.records("test run", spec)


@pytest.mark.parametrize("values", [
    values_csv(corners=("tt", "ss_hot", "ff_cold")),
    values_csv().replace("comparator_offset", "comparator_sigma"),
    values_csv().replace("trim_half_step,ff_cold,-0.49", "trim_half_step,ff_cold,half"),
    values_csv().replace("cell_spread,tt sample 2", "cell_spread,tt sample 3"),
    values_csv() + "trim_dnl,tt sample 1,0.05,LSB,schematic\n",
    "row;where;value\n",
])
def test_missing_or_garbled_mismatch_rows_fail(tmp_path, values):
    with pytest.raises(ValueError):
        model_records.records("test run", spec_folder(tmp_path, values=values))


def test_missing_values_table_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        model_records.records("test run", spec)
