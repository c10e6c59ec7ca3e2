# ---------------------------------------------------------------------------
# test_mismatch_record.py  reading the 300-sample mismatch record
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_record as record  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(folder, sigmas={"tt": 1.1, "ss_cold": 1.3}, samples=4, seeds=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    values = ["row,where,value,unit,netlist", "function_tt,tt,103.4,nA,schematic"]
    worst = max(sigmas, key=sigmas.get)
    least, most = min(sigmas.values()), max(sigmas.values())
    table = HEAD + (f"| Output-to-output mismatch | at most 2 | {most} | % | {worst}, sigma of {samples} samples "
                    f"| {least} | {most} | met on the schematic |\n")
    for corner, sigma in sigmas.items():
        values.append(f'mismatch,"{corner}, sigma of {samples} samples",{sigma},%,schematic')
        for k, seed in enumerate(seeds or range(1, samples + 1)):
            run = spec / "mismatch" / f"{corner}_sample_{k + 1}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(f"* run\n.option seed={seed} gmin=1e-15 abstol=1e-16\n.temp 27\n")
            (run / "post.log").write_text("* imean 100 nA\ndev_pct = 1.2345\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (spec / "table.md").write_text(table)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "hb_core.spice").write_text(".subckt hb_core\n.ends\n")
    (folder / "netlists" / "hb_dist.schematic.spice").write_text(".subckt hb_dist\n.ends\n")
    return folder


@pytest.mark.parametrize("tt, ss", [(1.1, 1.3), (1.3, 1.1)])
def test_each_corner_keeps_its_own_sigma(tmp_path, tt, ss):
    found = record.read(write_run(tmp_path, {"tt": tt, "ss_cold": ss}), samples=4)
    assert found["corners"]["tt"]["sigma_pct"] == pytest.approx(tt)
    assert found["corners"]["ss_cold"]["sigma_pct"] == pytest.approx(ss)
    assert found["corners"]["tt"]["seeds"] == [1, 2, 3, 4]
    assert found["worst"] == ("tt" if tt > ss else "ss_cold")
    assert found["status"] == "met on the schematic"
    assert [(name, what) for name, what, _ in found["netlists"]] == \
        [("hb_core.spice", "extracted"), ("hb_dist.schematic.spice", "schematic")]


def test_standard_error_known_answer():
    assert record.standard_error(1.2, 301) == pytest.approx(1.2 / math.sqrt(600))
    assert record.standard_error(1.2, 31) == pytest.approx(1.2 * 0.1291, rel=1e-3)
    with pytest.raises(record.RecordError):
        record.standard_error(1.2, 1)


def test_block_table_and_run(tmp_path):
    found = record.read(write_run(tmp_path), samples=4)
    run = {"commit": "abc1234", "date": "2025-01-01 00:00 UTC", "command": "signoff sim x", "minutes": 25.2}
    text = record.block(found, run)
    assert "| tt | tt, 1.8 V, 27 C | 4 | 1 to 4 | 1.100 | 0.449 |" in text
    assert "| ss_cold | ss, 1.62 V, 0 C, res high, cap high | 4 | 1 to 4 | 1.300 | 0.531 |" in text
    assert "at the worst corner (ss_cold): met on the schematic." in text
    assert "commit abc1234" in text and "25 minutes" in text and "hb_dist.schematic.spice (schematic" in text
    page = f"# page\n\n{record.BEGIN}\nold\n{record.END}\nafter\n"
    assert record.replace_block(page, "new") == f"# page\n\n{record.BEGIN}\nnew\n{record.END}\nafter\n"
    with pytest.raises(record.RecordError):
        record.replace_block("# page without markers\n", "new")


def test_a_thirty_sample_run_is_not_the_record(tmp_path):
    with pytest.raises(record.RecordError):
        record.read(write_run(tmp_path, samples=3), samples=4)


def test_a_lost_sample_or_seed_fails(tmp_path):
    folder = write_run(tmp_path / "a")
    (folder / "spec/mismatch/tt_sample_2/post.log").write_text("* imean 100 nA\n")
    with pytest.raises(record.RecordError):
        record.read(folder, samples=4)
    with pytest.raises(record.RecordError):
        record.read(write_run(tmp_path / "b", seeds=[1, 2, 2, 4]), samples=4)
    folder = write_run(tmp_path / "c")
    (folder / "spec/mismatch/ss_cold_sample_3/run.sp").write_text("* run\n.temp 0\n")
    with pytest.raises(record.RecordError):
        record.read(folder, samples=4)


@pytest.mark.parametrize("old, new", [("1.1,%", "abc,%"), ("1.1,%", "nan,%"), ("1.1,%", "1.1,nA"),
                                      ("1.1,%", "-1.1,%"), ('"tt, sigma', '"ff_hot, sigma')])
def test_a_garbled_value_fails(tmp_path, old, new):
    folder = write_run(tmp_path)
    path = folder / "spec/values.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(record.RecordError):
        record.read(folder, samples=4)


def test_a_missing_report_fails(tmp_path):
    folder = write_run(tmp_path / "a")
    (folder / "spec/table.md").unlink()
    with pytest.raises(record.RecordError):
        record.read(folder, samples=4)
    folder = write_run(tmp_path / "b")
    (folder / "spec/values.csv").unlink()
    with pytest.raises(record.RecordError):
        record.read(folder, samples=4)
    with pytest.raises(record.RecordError):
        record.read(tmp_path / "absent", samples=4)


@pytest.mark.parametrize("old, new", [("| 1.3 | % | ss_cold,", "| 1.1 | % | tt,"),     # worst at the wrong corner
                                      ("| 1.3 | % |", "| 1.2 | % |"),               # worst not values.csv's
                                      ("met on the schematic |", " |"),             # no status
                                      ("| Status |", "| State |")])
def test_a_table_that_disagrees_fails(tmp_path, old, new):
    folder = write_run(tmp_path)
    path = folder / "spec/table.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(record.RecordError):
        record.read(folder, samples=4)
