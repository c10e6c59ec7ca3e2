# ---------------------------------------------------------------------------
# test_datasheet.py  the datasheet's table writer
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402


def test_limit_text():
    assert datasheet.limit_text({"name": "a", "min": 95, "max": 105}) == "95 to 105"
    assert datasheet.limit_text({"name": "a", "max": 2}) == "at most 2"
    assert datasheet.limit_text({"name": "a", "min": 45}) == "at least 45"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit_text({"name": "a"})


def test_values_read_and_refuse_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmean,tt vdd=1.62,97.5,nA,schematic\nmean,ss_cold,101.2,nA,schematic\n")
    found = datasheet.values(path)
    assert [value for _, value, _, _ in found["mean"]] == [97.5, 101.2]
    path.write_text("row,where,value,unit,netlist\nmean,tt,abc,nA,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(path)
    with pytest.raises(datasheet.readme_results.ResultsError):
        datasheet.values(tmp_path / "absent.csv")


def test_fill_replaces_between_markers_only():
    text = "a\n<!-- datasheet: x begin -->\nold\n<!-- datasheet: x end -->\nb\n"
    assert datasheet.fill(text, "x", ["new"]) == "a\n<!-- datasheet: x begin -->\nnew\n<!-- datasheet: x end -->\nb\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(text, "y", ["new"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(text + text, "x", ["new"])


def test_pending_rows_keep_key_and_reason(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# header\n\nkey:a   reason one | two\nother  reason\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.pending()[2:] == ["| key:a | reason one / two |", "| other | reason |"]


def test_corner_of_each_place_form():
    assert datasheet.corner_of("tt") == "tt"
    assert datasheet.corner_of("ff_hot temp=70 vdd=1.62") == "ff_hot"
    assert datasheet.corner_of("ss_cold, sigma of 30 samples") == "ss_cold"


def test_fault_detail_names_no_machine_path():
    text = "see /work/ci_clone5/build/signoff/hopbias/faults/x/post.log); see build/signoff/hopbias/faults/x"
    assert datasheet.ABSOLUTE.sub("build/signoff/", text) == \
        "see build/signoff/hopbias/faults/x/post.log); see build/signoff/hopbias/faults/x"
