# ---------------------------------------------------------------------------
# test_crossings.py  crossing configurations and reading signoff's reports
# ---------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402
from crossings import CrossingsError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def parsed(text):
    return tomllib.loads(text)


def source_rows(path=crossings.SOURCE_CONFIG):
    return {row["name"]: row for row in crossings.load_config(path).get("spec", [])}


def values_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def report_file(folder, verdict="OPEN", items=(("cross_function", "fail"), ("cross_wake", "pass"))):
    folder.mkdir(parents=True, exist_ok=True)
    report = {"verdict": verdict, "not_run": [],
              "checks": {"lock": {"status": "n/a"}, "spec": {"status": "pass" if verdict == "PASS" else "fail", "notes": ["mismatch was not simulated"],
                                                               "items": [{"name": n, "status": s} for n, s in items]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


# ---- typed configurations -------------------------------------------------------------

def test_committed_configs_are_what_the_sources_type_out():
    assert crossings.stale_configs() == []


def test_macro_rows_copy_the_sign_off_limits():
    rows = {row["name"]: row for row in parsed(crossings.macro_text()[1])["spec"]}
    source = source_rows()
    for name, source_name, _ in crossings.ROWS:
        for key in ("figure", "min", "max", "unit"):
            assert rows[name].get(key) == source[source_name].get(key), (name, key)
    assert (rows["cross_mean_trimmed"]["min"], rows["cross_mean_trimmed"]["max"]) == (95, 105)
    assert (rows["cross_function"]["min"], rows["cross_function"]["max"]) == (85, 125)
    assert rows["cross_trim_step"]["max"] == 3 and rows["cross_stability"]["min"] == 45


def test_macro_points_and_corners():
    config = parsed(crossings.macro_text()[1])
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["cross_mean_trimmed"]["at"] == {"vdd": [1.62, 1.98], "temp": [0, 10, 20, 27, 35, 45, 55, 62, 70]}
    assert rows["cross_function"]["at"] == {"vdd": [1.62, 1.98], "temp": [0, 27, 70]}
    assert rows["cross_trim_low"]["at"] == {"vdd": 1.8, "temp": 27}
    assert rows["cross_wake"]["at"] == {"vdd": [1.62, 1.98], "temp": [0, 70]}
    assert rows["cross_beta_gain"]["at"] == {"vdd": [1.62, 1.8, 1.98], "temp": [0, 27, 70]}
    assert all("corners" not in row for row in config["spec"])
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert len(corners) == 12 and "tt" not in corners
    assert corners["ss_rhigh"]["res"] == corners["ss_rhigh"]["cap"] == "high"
    assert corners["fs_rlow"]["process"] == "fs" and corners["fs_rlow"]["res"] == "low"
    assert "res" not in corners["sf_rtyp"] and "cap" not in corners["sf_rtyp"]
    assert config["name"] == "crossings_macro" and "include" not in config


def test_macro_copies_cells_benches_and_settings():
    config = parsed(crossings.macro_text()[1])
    source = crossings.load_config(crossings.SOURCE_CONFIG)
    assert config["spice"] == source["spice"] and config["library"] == source["library"]
    assert config["cell"] == source["cell"]
    benches = {bench["name"]: bench for bench in source["bench"]}
    assert {bench["name"] for bench in config["bench"]} == {"trim", "func", "trimsweep", "wake", "startup", "stab"}
    assert all(bench == benches[bench["name"]] for bench in config["bench"])


def test_block_row_restricted_to_corners_stays_and_is_printed_at_the_crossings():
    config = parsed(crossings.block_text("hb_core")[1])
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["core_supply"] == source_rows(Path("signoff/hb_core.toml"))["core_supply"]
    shown = rows["core_supply_crossings"]
    assert shown["stretch"] is True and "corners" not in shown and shown["max"] == 150
    assert shown["at"] == {"vdd": [1.62, 1.98], "temp": [0, 70]}
    assert [corner["name"] for corner in config["corner"]][:2] == ["tt", "ss_rlow"]
    assert len(config["corner"]) == 13 and config["name"] == "crossings_hb_core"


def test_block_row_with_its_own_point_keeps_it():
    rows = {row["name"]: row for row in parsed(crossings.block_text("hb_sum")[1])["spec"]}
    assert rows["trim_step"]["at"] == {"temp": 27, "vdd": 1.8}
    assert rows["leg_ratio_flat"]["at"] == {"vdd": 1.8}
    rows = {row["name"]: row for row in parsed(crossings.block_text("hb_pd")[1])["spec"]}
    assert rows["kick_length"]["at"] == {"vdd": [1.62, 1.98], "temp": [0, 70]}
    assert (rows["kick_length"]["min"], rows["kick_length"]["max"]) == (5, 12)


def test_configs_say_they_are_generated_and_stay_out_of_the_ci_glob():
    names = set()
    for path, text in crossings.typed_configs():
        assert path.parent == Path("signoff/crossings")
        assert "Generated by tools/crossings.py" in text.splitlines()[3]
        names.add(parsed(text)["name"])
    assert len(names) == 5 and not names & {"hopbias", "crossings", *crossings.DRAWN}


def copy_sources(tmp_path):
    for path in ["signoff/hopbias.toml", "signoff/hopbias.limits.toml", *(f"signoff/{b}.toml" for b in crossings.DRAWN)]:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)


def test_missing_source_row_fails(tmp_path):
    copy_sources(tmp_path)
    path = tmp_path / "signoff/hopbias.toml"
    path.write_text(path.read_text().replace('name = "beta_loop_gain"', 'name = "beta_gain_renamed"'))
    with pytest.raises(CrossingsError, match="beta_loop_gain"):
        crossings.macro_text(tmp_path)


def test_missing_source_config_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "signoff/hb_pd.toml").unlink()
    with pytest.raises(CrossingsError):
        crossings.block_text("hb_pd", tmp_path)


def test_changed_source_makes_a_config_stale(tmp_path):
    copy_sources(tmp_path)
    crossings.write_configs(tmp_path)
    assert crossings.stale_configs(tmp_path) == []
    path = tmp_path / "signoff/hb_pd.toml"
    path.write_text(path.read_text().replace("max    = 12", "max    = 11"))
    assert crossings.stale_configs(tmp_path) == ["signoff/crossings/hb_pd.toml"]


# ---- the tree ---------------------------------------------------------------------------

def git_tree(tmp_path):
    copy_sources(tmp_path)
    crossings.write_configs(tmp_path)
    for args in (["init", "-q"], ["add", "-A"], ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "t"]):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path


def test_tree_state_names_commit_and_changes(tmp_path):
    root = git_tree(tmp_path)
    commit, changed = crossings.tree_state(root)
    assert len(commit) >= 7 and changed == []
    (root / "signoff/hb_pd.toml").write_text("# edited\n")
    (root / "notes.txt").write_text("x\n")
    assert sorted(crossings.tree_state(root)[1]) == ["notes.txt", "signoff/hb_pd.toml"]


def test_run_refuses_a_dirty_tree(tmp_path):
    root = git_tree(tmp_path)
    (root / "notes.txt").write_text("x\n")
    with pytest.raises(CrossingsError, match="uncommitted"):
        crossings.run_all(1, root=root)


def test_run_refuses_stale_configs(tmp_path):
    root = git_tree(tmp_path)
    (root / "signoff/crossings/hb_pd.toml").write_text("# edited\n")
    with pytest.raises(CrossingsError, match="differ"):
        crossings.run_all(1, root=root)


# ---- reports ----------------------------------------------------------------------------

def test_read_report_known(tmp_path):
    report = crossings.read_report(report_file(tmp_path / "run"))
    assert report["verdict"] == "OPEN"
    assert report["checks"] == {"lock": "n/a", "spec": "fail"}
    assert report["notes"] == ["mismatch was not simulated"]


@pytest.mark.parametrize("text", ["", "{", "[]", '{"verdict": "PASS"}', '{"verdict": "", "checks": {"spec": {"items": []}}}',
                                  '{"verdict": "PASS", "checks": {"spec": {"items": [{"status": "pass"}]}}}'])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(CrossingsError):
        crossings.read_report(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.read_report(tmp_path)


TWO_ROWS = [{"name": "cross_a", "about": "First row"}, {"name": "cross_b", "about": "Second row"}]
TABLE_BODY = ("| First row | at least 95 | 96.5 | nA | sf_rhigh temp=70 vdd=1.62 | 96.5 | 101 | met |\n"
              "| Second row | at most 3 | 3.2 | % | fs_rlow temp=27 vdd=1.8 | 2.9 | 3.2 | missed |\n")


def table_folder(tmp_path, text):
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    (tmp_path / "spec" / "table.md").write_text(text)
    return tmp_path


def test_read_table_known(tmp_path):
    table = crossings.read_table(table_folder(tmp_path, TABLE_HEAD + TABLE_BODY), TWO_ROWS)
    assert [line["name"] for line in table] == ["cross_a", "cross_b"]
    assert table[0]["Worst"] == "96.5" and table[0]["Where"] == "sf_rhigh temp=70 vdd=1.62"
    assert table[1]["Status"] == "missed" and table[1]["Limit"] == "at most 3"
    lines = crossings.table_lines(table)
    assert lines[2] == "| cross_a | at least 95 | 96.5 | nA | sf_rhigh temp=70 vdd=1.62 | 96.5 | 101 | met |"


@pytest.mark.parametrize("text", [
    "",
    TABLE_BODY,
    TABLE_HEAD.replace("Worst", "Best") + TABLE_BODY,
    TABLE_HEAD + TABLE_BODY.splitlines(True)[0],
    TABLE_HEAD + TABLE_BODY.replace("First row", "Another row"),
    TABLE_HEAD + TABLE_BODY.replace("| met |", "|"),
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(CrossingsError):
        crossings.read_table(table_folder(tmp_path, text), TWO_ROWS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.read_table(tmp_path, TWO_ROWS)


def test_read_values_known(tmp_path):
    found = crossings.read_values(values_file(tmp_path, ["cross_wake,sf_rhigh temp=0 vdd=1.62,35.09,us,layout"]))
    assert found == [{"row": "cross_wake", "corner": "sf_rhigh", "point": {"temp": 0.0, "vdd": 1.62},
                      "value": 35.09, "unit": "us"}]


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ncross_wake,sf_rhigh temp=0 vdd=1.62,35.09\n",
    HEADER + "cross_wake,sf_rhigh temp=0 vdd=1.62,thirty,us,layout\n",
    HEADER + "cross_wake,sf_rhigh temp=0 vdd=1.62,nan,us,layout\n",
    HEADER + "cross_wake,sf_rhigh temp=0 vdd=1.62,35.09,us\n",
    HEADER + "cross_wake,sf_rhigh temp=zero,35.09,us,layout\n",
    HEADER + ",sf_rhigh temp=0 vdd=1.62,35.09,us,layout\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CrossingsError):
        crossings.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.read_values(tmp_path / "values.csv")


def two_points(first, second, crossing="sf_rhigh", row="cross_mean_trimmed"):
    return [f"{row},{crossing} temp=0 vdd=1.62,{first},nA,layout", f"{row},{crossing} temp=70 vdd=1.98,{second},nA,layout"]


@pytest.mark.parametrize("first, second", [(96.5, 101.25), (101.25, 96.5)])
def test_extremes_in_both_orders(tmp_path, first, second):
    values = crossings.read_values(values_file(tmp_path, two_points(first, second) + two_points(80.0, 120.0, "ss_rlow")))
    least, greatest = crossings.extremes(values, "cross_mean_trimmed", "sf_rhigh")
    assert (least["value"], greatest["value"]) == (96.5, 101.25)
    low_point = {"temp": 0.0, "vdd": 1.62} if first < second else {"temp": 70.0, "vdd": 1.98}
    assert least["point"] == low_point and greatest["point"] != low_point


def test_extremes_without_value_fail(tmp_path):
    values = crossings.read_values(values_file(tmp_path, two_points(96.5, 101.25)))
    with pytest.raises(CrossingsError):
        crossings.extremes(values, "cross_mean_trimmed", "fs_rlow")
    with pytest.raises(CrossingsError):
        crossings.extremes(values, "cross_wake", "sf_rhigh")


def test_printed_figures():
    found = crossings.printed("* comment = 3\nip_na = 25.860\ncode = 15\nIC_NA=40.9\ncode = 14\nx = y\n")
    assert found == {"ip_na": [25.86], "code": [15.0, 14.0], "ic_na": [40.9]}


# ---- signoff/crossings.toml -------------------------------------------------------------------

def all_crossings(tmp_path, wide=("sf_rhigh", 96.5, 101.25), same_point=("fs_rlow",)):
    lines = []
    for name, _, _ in crossings.CROSSINGS:
        if name == wide[0]:
            lines += two_points(wide[1], wide[2], name)
        elif name in same_point:
            lines += two_points(99.0, 99.0, name)[:1]
        else:
            lines += two_points(98.0, 100.0, name)
    return crossings.read_values(values_file(tmp_path, lines))


@pytest.mark.parametrize("first, second, names", [
    (96.5, 101.25, ["sf_rhigh_1v62_0c", "sf_rhigh_1v98_70c"]),
    (101.25, 96.5, ["sf_rhigh_1v98_70c", "sf_rhigh_1v62_0c"]),
])
def test_worst_corners_least_first(tmp_path, first, second, names):
    corners, least = crossings.worst_corners(all_crossings(tmp_path, ("sf_rhigh", first, second)))
    assert least[crossings.CROSSINGS.index(("sf_rhigh", "sf", "high"))] == names[0]
    assert len(least) == 12 and "fs_rlow_1v62_0c" in least
    mine = [corner for corner in corners if corner["name"].startswith("sf_rhigh_")]
    assert [corner["name"] for corner in mine] == names
    assert mine[0]["process"] == "sf" and mine[0]["res"] == mine[0]["cap"] == "high"
    assert [corner["name"] for corner in corners if corner["name"].startswith("fs_rlow_")] == ["fs_rlow_1v62_0c"]
    assert len(corners) == 23


def test_project_config(tmp_path):
    text = crossings.project_text(all_crossings(tmp_path), "abc1234")
    assert "Generated by tools/crossings.py" in text and "abc1234" in text
    config = parsed(text)
    assert "name" not in config and config["kind"] == "models"
    rows = {row["name"]: row for row in config["spec"]}
    assert set(rows) == {name for name, _, _ in crossings.ROWS}
    step = rows["cross_trim_step"]
    assert step["at"] == {"vdd": 1.8, "temp": 27} and len(step["corners"]) == 12
    assert all(name in {corner["name"] for corner in config["corner"]} for name in step["corners"])
    assert "at" not in rows["cross_mean_trimmed"] and "corners" not in rows["cross_mean_trimmed"]
    assert "at" not in rows["cross_wake"] and rows["cross_wake"]["corners"] == step["corners"]
    assert "sf_rhigh_1v62_0c" in step["corners"] and "sf_rhigh_1v98_70c" not in step["corners"]
    assert (rows["cross_function"]["min"], rows["cross_function"]["max"]) == (85, 125)


# ---- the table ---------------------------------------------------------------------------

def record(changed=()):
    configs = [{"file": "signoff/crossings/hb_pd.toml", "name": "crossings_hb_pd", "exit": 0, "seconds": 90.0}]
    return {"commit": "abc1234", "changed": list(changed), "jobs": 2, "configs": configs,
            "started": "2026-12-24T08:00:00+00:00", "seconds": 90.0}


def test_run_words_name_commit_and_changes():
    assert "commit abc1234 (clean)" in crossings.run_words(record())
    assert "1.5 min" in crossings.run_words(record())
    dirty = crossings.run_words(record(["benches/wake.sp"]))
    assert "uncommitted changes to benches/wake.sp" in dirty and "no commit reproduces" in dirty


def test_config_lines_copy_verdict_and_failed_checks(tmp_path):
    report = crossings.read_report(report_file(tmp_path / "run", verdict="FAIL"))
    lines = crossings.config_lines(record(), {"crossings_hb_pd": report})
    assert lines[2] == "| signoff/crossings/hb_pd.toml | crossings_hb_pd | SIGNOFF FAIL | spec fail | 1.5 |"
    missing = crossings.config_lines(record(), {"crossings_hb_pd": CrossingsError("report.json is missing")})
    assert "no report: report.json is missing" in missing[2]




def stab_and_trim(folder, crossing, ip, ic, iout, codes=(5,)):
    stab = folder / "spec" / "stab" / f"{crossing}_temp_27_vdd_1.8"
    stab.mkdir(parents=True)
    (stab / "post.log").write_text(f"* working state: IP {ip} nA, segment 538.2 kohm\nip_na = {ip}\nic_na = {ic}\n"
                                   f"iout_na = {iout}\npm_deg = 71.0\n")
    for number, code in enumerate(codes):
        trim = folder / "spec" / "trim" / f"{crossing}_temp_{number}_vdd_1.62"
        trim.mkdir(parents=True)
        (trim / "command.log").write_text(f"* code means: 1 2\ncode = {code}\nimean_na = 99.0\n")


def test_spread_known(tmp_path):
    for number, (name, _, _) in enumerate(crossings.CROSSINGS):
        stab_and_trim(tmp_path, name, 30.0, 60.0, 80.0 + number, (number, number))
    problems = []
    lines = crossings.spread_lines(tmp_path, problems)
    assert problems == []
    assert lines[2] == "| ss_rlow | 538.2 | 30.00 | 60.00 | 2.000 | 80.00 | 0 |"
    assert "80.00 nA (ss_rlow) to 91.00 nA (fs_rhigh), 1.137:1" in lines[-1]


def test_spread_fails_on_two_codes_or_a_missing_log(tmp_path):
    for name, _, _ in crossings.CROSSINGS:
        stab_and_trim(tmp_path, name, 30.0, 60.0, 100.0, (5, 6) if name == "ff_rtyp" else (5,))
    with pytest.raises(CrossingsError, match="ff_rtyp"):
        crossings.spread_point(tmp_path, "ff_rtyp")
    shutil.rmtree(tmp_path / "spec" / "stab" / "ss_rlow_temp_27_vdd_1.8")
    with pytest.raises(CrossingsError):
        crossings.spread_point(tmp_path, "ss_rlow")
    problems = []
    lines = crossings.spread_lines(tmp_path, problems)
    assert len(problems) == 2
    assert "| ss_rlow | no value |" in lines[2] and "| ff_rtyp | no value |" in lines[6]


def fake_runs(root, verdicts, skip=()):
    """Sources, typed configurations and a whole set of run folders, as signoff leaves them."""
    copy_sources(root)
    crossings.write_configs(root)
    for (path, name), verdict in zip(crossings.config_names(root).items(), verdicts):
        if name in skip:
            continue
        folder = root / crossings.SIGNOFF_DIR / name
        rows = crossings.load_config(Path(path), root)["spec"]
        report_file(folder, verdict, [(row["name"], "pass") for row in rows])
        body = "".join(f"| {row['about']} | at most 1 | 0.5 | x | tt | 0.5 | 0.5 | met |\n" for row in rows)
        table_folder(folder, TABLE_HEAD + body)
        lines = []
        for number, (crossing, _, _) in enumerate(crossings.CROSSINGS):
            for row in rows:
                lines += two_points(98.0 - number / 10, 100.0 + number / 10, crossing, row["name"])
            if name == "crossings_macro":
                stab_and_trim(folder, crossing, 30.0, 60.0, 100.0 + number)
        values_file(folder / "spec", lines)
    entries = [{"file": path, "name": name, "exit": 0, "seconds": 60.0}
               for path, name in crossings.config_names(root).items()]
    return {"commit": "abc1234", "changed": [], "jobs": 2, "configs": entries,
            "started": "2026-12-24T08:00:00+00:00", "seconds": 300.0}


def test_outputs_from_whole_runs(tmp_path):
    (tmp_path / "doc").mkdir()
    run = fake_runs(tmp_path, ["FAIL", "PASS", "PASS", "OPEN", "PASS"])
    assert crossings.write_outputs(run, tmp_path) == []
    text = (tmp_path / crossings.DOC).read_text()
    assert "| signoff/crossings/macro.toml | crossings_macro | SIGNOFF FAIL | spec fail | 1.0 |" in text
    assert "hb_sum (signoff/crossings/hb_sum.toml, run crossings_hb_sum): SIGNOFF OPEN" in text
    assert "| ss_rlow | 98 nA | 1.62 V, 0 C | 100 nA | 1.98 V, 70 C |" in text
    assert "| core_supply_crossings | at most 1 |" in text and "commit abc1234 (clean)" in text
    corners = parsed((tmp_path / crossings.PROJECT_CONFIG).read_text())["corner"]
    assert len(corners) == 24 and corners[0]["name"] == "ss_rlow_1v62_0c"


def test_outputs_say_what_is_missing(tmp_path):
    (tmp_path / "doc").mkdir()
    run = fake_runs(tmp_path, ["FAIL", "PASS", "PASS", "OPEN", "PASS"], skip=("crossings_hb_start",))
    problems = crossings.write_outputs(run, tmp_path)
    assert problems and all("crossings_hb_start" in problem for problem in problems)
    text = (tmp_path / crossings.DOC).read_text()
    assert "| crossings_hb_start | no report:" in text and "No table:" in text
    assert not (tmp_path / crossings.PROJECT_CONFIG).exists()


def test_read_record_known_missing_or_garbled(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.read_record(tmp_path)
    run = fake_runs(tmp_path, ["FAIL", "PASS", "PASS", "PASS", "PASS"])
    (tmp_path / crossings.RUN_RECORD).parent.mkdir(parents=True)
    (tmp_path / crossings.RUN_RECORD).write_text(json.dumps(run))
    assert crossings.read_record(tmp_path) == run
    for garbled in ({"commit": "abc1234"}, {**run, "configs": run["configs"][1:]},
                    {**run, "configs": [{"name": "crossings_macro"}] + run["configs"][1:]}):
        (tmp_path / crossings.RUN_RECORD).write_text(json.dumps(garbled))
        with pytest.raises(CrossingsError):
            crossings.read_record(tmp_path)


def test_run_calls_signoff_run_on_each_configuration(tmp_path, monkeypatch):
    root = git_tree(tmp_path / "tree")
    stub = tmp_path / "bin" / "signoff"
    stub.parent.mkdir()
    stub.write_text('#!/bin/sh\necho "$@" >> "$CALLS"\necho "SIGNOFF PASS $2"\n'
                    'case "$2" in *macro*) exit 1 ;; esac\n')
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("CALLS", str(tmp_path / "calls.txt"))
    run = crossings.run_all(3, root=root)
    files = list(crossings.config_names(root))
    assert (tmp_path / "calls.txt").read_text().splitlines() == [f"run {path} -j 3" for path in files]
    assert [entry["exit"] for entry in run["configs"]] == [1, 0, 0, 0, 0]
    assert run["changed"] == [] and run["jobs"] == 3
    assert crossings.read_record(root) == run
