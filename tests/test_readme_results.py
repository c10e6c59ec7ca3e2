# ---------------------------------------------------------------------------
# test_readme_results.py  which netlists a run simulated; table column
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import readme_results  # noqa: E402
from readme_results import ResultsError  # noqa: E402


def netlists(tmp_path, extracted, schematic):
    folder = tmp_path / "netlists"
    folder.mkdir(parents=True)
    for name in extracted:
        (folder / f"{name}.spice").write_text(f"* {name}, extracted by Magic\n.subckt {name}\n.ends\n")
    for name in schematic:
        (folder / f"{name}.schematic.spice").write_text(f"* {name}\n.subckt {name}\n.ends\n")
    return folder


def test_mixed_run_names_the_schematic_cells(tmp_path):
    assert readme_results.simulated(netlists(tmp_path, ["hb_core", "hb_sum"], ["hb_dist"])) == \
        "extracted (hb_dist schematic)"


def test_all_extracted_and_all_schematic(tmp_path):
    assert readme_results.simulated(netlists(tmp_path / "a", ["hb_core"], [])) == "extracted"
    assert readme_results.simulated(netlists(tmp_path / "b", [], ["hb_core", "hb_dist"])) == "schematic"


def test_unknown_netlist_and_empty_folder_fail(tmp_path):
    folder = netlists(tmp_path, ["hb_core"], [])
    (folder / "hb_odd.spice").write_text("* hand-typed\n.subckt hb_odd\n.ends\n")
    with pytest.raises(ResultsError):
        readme_results.simulated(folder)
    with pytest.raises(ResultsError):
        readme_results.simulated(tmp_path / "none")


def test_column_added_to_every_row():
    table = "| Row | Limit |\n|---|---|\n| a | 1 |\n| b | 2 |\n"
    assert readme_results.with_column(table, "Simulated", "extracted") == (
        "| Row | Limit | Simulated |\n|---|---|---|\n| a | 1 | extracted |\n| b | 2 | extracted |")
    with pytest.raises(ResultsError):
        readme_results.with_column("no table here", "Simulated", "x")
