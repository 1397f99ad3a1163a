import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_typical_prefers_tt_without_mismatch(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nfast_bw,ss_hot,261,MHz,x\nfast_bw,tt,461,MHz,x\n")
    entries = datasheet.load_values(path)["fast_bw"]
    assert datasheet.typical(entries) == 461


def test_typical_of_samples_is_their_median(tmp_path):
    rows = "".join(f"pedestal_after_trim,tt sample {k},{value},mV,x\n" for k, value in enumerate([0.3, 0.1, 0.2], 1))
    path = write(tmp_path, "row,where,value,unit,netlist\n" + rows + "pedestal_after_trim,ff_cold sample 1,0.5,mV,x\n")
    entries = datasheet.load_values(path)["pedestal_after_trim"]
    assert datasheet.typical(entries) == pytest.approx(0.2)


def test_characteristics_take_min_and_max_in_either_order(tmp_path):
    for order in ([1.0, 3.0], [3.0, 1.0]):
        rows = "".join(f"noise,{corner} temp=85,{value},uV,x\n" for corner, value in zip(["ss_hot", "ff_cold"], order))
        values = datasheet.load_values(write(tmp_path, "row,where,value,unit,netlist\n" + rows))
        table = datasheet.characteristics(values).split("\n")
        start = table.index("   * - Output noise, estimate")
        assert table[start + 2:start + 5] == ["     - 1", "     -", "     - 3"]


def test_empty_or_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        datasheet.load_values(write(tmp_path, "row,where,value,unit,netlist\n"))
    with pytest.raises(FileNotFoundError):
        datasheet.load_values(tmp_path / "absent.csv")
    with pytest.raises(KeyError):
        datasheet.load_values(write(tmp_path, "name,place\nfast_bw,tt\n"))


def write_report(path, verdict, items):
    path.write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))


def test_unmet_lists_failed_rows_and_whether_pending(tmp_path):
    path = tmp_path / "report.json"
    write_report(path, "FAIL", [
        {"name": "noise", "status": "pass", "text": "412 uV"},
        {"name": "pedestal_after_trim", "status": "fail", "text": "0.65 mV (at most 0.6)"},
        {"name": "range_settle", "status": "fail", "text": "0.19 mV", "pending": "out of reach"},
    ])
    text = datasheet.unmet(path)
    assert "verdict of this run is FAIL" in text
    assert "- pedestal_after_trim: 0.65 mV (at most 0.6) (a failure of the run)" in text
    assert "- range_settle: 0.19 mV (listed in signoff/pending)" in text
    assert "noise" not in text


def test_unmet_of_a_clean_run(tmp_path):
    path = tmp_path / "report.json"
    write_report(path, "PASS", [{"name": "noise", "status": "pass", "text": "412 uV"}])
    assert datasheet.unmet(path).endswith("It met every row.")


def test_unmet_without_a_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.unmet(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(KeyError):
        datasheet.unmet(tmp_path / "report.json")
