# ---------------------------------------------------------------------------
# test_crossings.py  crossing table, worst points, configuration
# ---------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402
from crossings import CrossingsError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
TRIMMED = next(row for row in crossings.ROWS if row["name"] == "cross_mean_trimmed")
STEP = next(row for row in crossings.ROWS if row["name"] == "cross_trim_step")
TWO_POINTS = [(1.62, 20.0), (1.98, 70.0)]


def values_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def trimmed(first, second, crossing="sf_rhigh"):
    return [f"cross_mean_trimmed,{crossing} temp=20 vdd=1.62,{first},nA,schematic",
            f"cross_mean_trimmed,{crossing} temp=70 vdd=1.98,{second},nA,schematic"]


def one_wide_crossing(tmp_path, wide, first, second):
    """Trimmed means of every crossing: two points at the wide one, one point of 99 nA elsewhere."""
    by_crossing = {}
    for name, _, _ in crossings.CROSSINGS:
        lines = trimmed(first, second, name) if name == wide else trimmed(99.0, 99.0, name)[:1]
        by_crossing[name] = crossings.read_values(values_file(tmp_path, lines, f"{name}.csv"))
    return by_crossing


# values.csv

def test_read_values_known(tmp_path):
    found = crossings.read_values(values_file(tmp_path, trimmed(96.5, 104.25)))
    assert [entry["value"] for entry in found] == [96.5, 104.25]
    assert found[0]["corner"] == "sf_rhigh"
    assert found[0]["point"] == {"temp": 20.0, "vdd": 1.62}
    assert found[1]["netlist"] == "schematic"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ncross_mean_trimmed,sf_rhigh temp=20 vdd=1.62,96.5\n",
    HEADER + "cross_mean_trimmed,sf_rhigh temp=20 vdd=1.62,ninety,nA,schematic\n",
    HEADER + "cross_mean_trimmed,sf_rhigh temp=20 vdd=1.62,nan,nA,schematic\n",
    HEADER + "cross_mean_trimmed,sf_rhigh temp=20 vdd=1.62,96.5,nA\n",
    HEADER + "cross_mean_trimmed,sf_rhigh temp=twenty,96.5,nA,schematic\n",
    HEADER + "cross_mean_trimmed,sf_rhigh temp=20 vdd=1.62,96.5,nA,guessed\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CrossingsError):
        crossings.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CrossingsError):
        crossings.read_values(tmp_path / "values.csv")


# judging

def test_margin_sign_and_side():
    assert crossings.margin(TRIMMED, 96.0) == pytest.approx(1.0)
    assert crossings.margin(TRIMMED, 104.0) == pytest.approx(1.0)
    assert crossings.margin(TRIMMED, 93.0) == pytest.approx(-2.0)
    assert crossings.margin(TRIMMED, 110.0) == pytest.approx(-5.0)
    assert crossings.margin(STEP, 2.5) == pytest.approx(0.5)
    assert crossings.margin(STEP, 3.75) == pytest.approx(-0.75)


@pytest.mark.parametrize("first, second, value, point", [
    (94.0, 101.0, 94.0, (1.62, 20.0)),
    (101.0, 94.0, 94.0, (1.98, 70.0)),
    (99.0, 104.5, 104.5, (1.98, 70.0)),
    (104.5, 99.0, 104.5, (1.62, 20.0)),
])
def test_judge_takes_least_margin_in_both_orders(tmp_path, first, second, value, point):
    values = crossings.read_values(values_file(tmp_path, trimmed(first, second)))
    line = crossings.judge(TRIMMED, "sf_rhigh", values, TWO_POINTS)
    assert line["value"] == value
    assert (line["vdd"], line["temp"]) == point
    assert line["status"] == ("missed" if value < 95 else "met")


def test_judge_miss_and_met(tmp_path):
    values = crossings.read_values(values_file(tmp_path, trimmed(81.2, 84.0) + trimmed(98.0, 103.0, "ss_rlow")))
    missed = crossings.judge(TRIMMED, "sf_rhigh", values, TWO_POINTS)
    met = crossings.judge(TRIMMED, "ss_rlow", values, TWO_POINTS)
    assert missed["status"] == "missed" and missed["margin"] == pytest.approx(-13.8)
    assert met["status"] == "met" and met["margin"] == pytest.approx(2.0)
    assert (met["vdd"], met["temp"], met["value"]) == (1.98, 70.0, 103.0)


def test_judge_point_without_value_is_a_miss(tmp_path):
    values = crossings.read_values(values_file(tmp_path, trimmed(99.0, 100.0)[:1]))
    line = crossings.judge(TRIMMED, "sf_rhigh", values, TWO_POINTS)
    assert line["status"] == "missed"
    assert "not measured at 1 of 2" in line["note"]


def test_judge_no_value_is_a_miss(tmp_path):
    values = crossings.read_values(values_file(tmp_path, []))
    line = crossings.judge(TRIMMED, "sf_rhigh", values, TWO_POINTS)
    assert line["status"] == "missed" and line["value"] is None


def test_judge_refuses_another_unit(tmp_path):
    path = values_file(tmp_path, ["cross_mean_trimmed,sf_rhigh temp=20 vdd=1.62,0.1,uA,schematic"])
    with pytest.raises(CrossingsError):
        crossings.judge(TRIMMED, "sf_rhigh", crossings.read_values(path), TWO_POINTS)


# table

def test_table_puts_misses_first_and_names_the_netlists(tmp_path):
    values = crossings.read_values(values_file(tmp_path, trimmed(98.0, 103.0, "ss_rlow") + trimmed(81.2, 84.0)))
    lines = [crossings.judge(TRIMMED, name, values, TWO_POINTS) for name in ("ss_rlow", "sf_rhigh")]
    table = crossings.table_lines(TRIMMED, lines)
    assert table[2].startswith("| sf_rhigh | 1.62 | 20 | 81.20 nA, extracted (hb_dist schematic) | at least 95, "
                               "at most 105 nA | -13.80 | 81.20 to 84.00 | missed")
    assert table[3].startswith("| ss_rlow | 1.98 | 70 | 103.00 nA, extracted (hb_dist schematic) |")
    assert table[3].endswith("| 2.00 | 98.00 to 103.00 | met |")


def test_collect_without_runs_misses_every_line(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "TREE", tmp_path)
    judged = crossings.collect({})
    assert len(judged["cross_mean_trimmed"]) == 12
    assert all(line["status"] == "missed" and "not measured" in line["note"]
               for lines in judged.values() for line in lines)


def test_collect_reads_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "TREE", tmp_path)
    folder = tmp_path / crossings.WORK / "runs" / "trimsweep" / "fs_rlow" / "spec"
    folder.mkdir(parents=True)
    values_file(folder, ["cross_trim_low,fs_rlow temp=27 vdd=1.8,21.95,%,schematic",
                         "cross_trim_high,fs_rlow temp=27 vdd=1.8,21.95,%,schematic",
                         "cross_trim_step,fs_rlow temp=27 vdd=1.8,3.79,%,schematic"])
    judged = crossings.collect({})
    line = next(line for line in judged["cross_trim_step"] if line["crossing"] == "fs_rlow")
    assert line["status"] == "missed" and line["margin"] == pytest.approx(-0.79)
    line = next(line for line in judged["cross_trim_low"] if line["crossing"] == "fs_rlow")
    assert line["status"] == "met" and line["margin"] == pytest.approx(1.95)


# worst points for signoff/crossings.toml

def test_worst_corners_take_both_extremes_in_both_orders(tmp_path):
    for first, second in ((96.0, 103.0), (103.0, 96.0)):
        values = crossings.read_values(values_file(tmp_path, trimmed(first, second)))
        least, greatest = crossings.extremes(TRIMMED, values, "sf_rhigh")
        assert least[2] == 96.0 and greatest[2] == 103.0
        assert least[:2] == ((1.62, 20.0) if first == 96.0 else (1.98, 70.0))


def test_worst_corners_names_and_one_corner_where_extremes_coincide(tmp_path):
    corners = crossings.worst_corners(one_wide_crossing(tmp_path, "sf_rhigh", 96.0, 103.0))
    names = [corner["name"] for _, corner in corners]
    assert len(names) == 13
    assert names.index("sf_rhigh_1v98_70c") == names.index("sf_rhigh_1v62_20c") + 1
    sf = dict(corners)["sf_rhigh"]
    assert sf["process"] == "sf" and sf["res"] == "high" and sf["cap"] == "high"
    typical = dict(corners)["ss_rtyp"]
    assert "res" not in typical and (typical["vdd"], typical["temp"]) == (1.62, 20)


# block decks

DECK = """hb_sum trim sweep, tt 1.8 V 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $ROOT/build/xschem/hb_core.spice
.control
set hb_tc = ( `python3 $ROOT/tools/restore_tc.py hb_listing.txt ss` )
.endc
"""


def test_block_deck_moved_to_a_crossing():
    text = crossings.point_block_deck(DECK, "sf_rhigh", "sf", "high")
    assert ".lib" not in text
    assert "parameters_fet_sf.spice" in text and "parameters_res_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text and "parameters_res_nom" not in text
    assert "hb_listing.txt run.sp` )" in text
    assert text.splitlines()[0].startswith("* sf_rhigh")


def test_block_deck_typical_passives():
    text = crossings.point_block_deck(DECK, "fs_rtyp", "fs", "typ")
    assert "parameters_fet_fs.spice" in text and "parameters_res_nom.spice" in text
    assert "res_typical__cap_typical.spice" in text


def test_block_deck_without_library_call_fails():
    with pytest.raises(CrossingsError):
        crossings.point_block_deck(DECK.replace(".lib", "* lib"), "sf_rhigh", "sf", "high")


def test_block_deck_with_resistor_and_no_restore_fails():
    deck = DECK.replace("hb_listing.txt ss", "hb_listing.txt")
    with pytest.raises(CrossingsError):
        crossings.point_block_deck(deck, "sf_rhigh", "sf", "high", with_resistor=True)
    assert ".lib" not in crossings.point_block_deck(deck, "sf_rhigh", "sf", "high", with_resistor=False)


def test_unknown_process_fails():
    with pytest.raises(CrossingsError):
        crossings.model_lines("nokit", "high")


def test_printed_figures():
    log = "ip_na = 2.111570e+01\nvbpp_v = 7.0e-01\nwords = here\n  step_max_pct = 2.8356\n"
    assert crossings.printed_figures(log) == {"ip_na": 21.1157, "vbpp_v": 0.7, "step_max_pct": 2.8356}


# signoff/crossings.toml against signoff/hopbias.toml and the specification's limits

LOCKED_ROW = {"cross_mean_trimmed": "mean_trimmed", "cross_function": "function_corners",
              "cross_trim_low": "trim_range_low", "cross_trim_high": "trim_range_high",
              "cross_trim_step": "trim_step", "cross_wake": "wake", "cross_startup": "startup",
              "cross_stability": "stability"}
PROJECT_ROW = {"cross_beta_gain": "beta_loop_gain"}


def test_project_configuration_copies_hopbias():
    project = crossings.load_config(crossings.PROJECT_CONFIG)
    source = crossings.load_config(crossings.SOURCE_CONFIG)
    assert "include" not in tomllib.loads((ROOT / crossings.PROJECT_CONFIG).read_text())
    assert (project["kind"], project["kit"]) == ("models", "sky130")
    assert project["models"]["no_liberty"]
    assert project["spice"] == source["spice"]
    assert project["library"] == source["library"]
    benches = {bench["name"]: bench for bench in source["bench"]}
    assert {"func", "trim", "trimsweep", "wake", "startup"} <= {bench["name"] for bench in project["bench"]}
    for bench in project["bench"]:
        assert bench == benches[bench["name"]]


def test_project_rows_hold_the_specification_limits():
    project = crossings.load_config(crossings.PROJECT_CONFIG)
    locked = {row["name"]: row for row in crossings.load_config(Path("signoff/hopbias.limits.toml"))["spec"]}
    rows = {row["name"]: row for row in project["spec"]}
    assert set(rows) == set(LOCKED_ROW) | set(PROJECT_ROW)
    own = {row["name"]: row for row in crossings.load_config(crossings.SOURCE_CONFIG)["spec"]}
    for name, own_name in PROJECT_ROW.items():
        assert rows[name]["figure"] == own[own_name]["figure"] and rows[name]["max"] == own[own_name]["max"]
    for name, locked_name in LOCKED_ROW.items():
        assert rows[name]["figure"] == locked[locked_name]["figure"]
        for bound in ("min", "max"):
            assert rows[name].get(bound) == locked[locked_name].get(bound), (name, bound)


def test_project_corners_are_crossings():
    project = crossings.load_config(crossings.PROJECT_CONFIG)
    seen = set()
    for corner in project["corner"]:
        crossing = "_".join(corner["name"].split("_")[:2])
        process, passive = crossing.split("_r")
        assert corner["process"] == process and corner.get("res", "typ") == passive
        assert corner.get("cap", "typ") == passive
        assert corner["vdd"] in crossings.SUPPLIES and corner["temp"] in crossings.TEMPS_FINE
        seen.add(crossing)
    assert seen == {name for name, _, _ in crossings.CROSSINGS}


def test_why_unmeasured_reads_the_summary(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("row cross_wake, not measured: 1 of 4 runs gave no value: at sf_rhigh temp=0 vdd=1.62, "
                   "the post of bench wake exited with 1: Error: measure wake: reference mean 68.5 nA lies "
                   "outside (85.0, 125.0) nA: not a working state; see post.log\n")
    assert crossings.why_unmeasured(log, "cross_wake") == (
        "; Error: measure wake: reference mean 68.5 nA lies outside (85.0, 125.0) nA: not a working state")
    assert crossings.why_unmeasured(log, "cross_startup") == ""
    assert crossings.why_unmeasured(tmp_path / "none.log", "cross_wake") == ""


def test_collect_marks_benches_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "TREE", tmp_path)
    judged = crossings.collect({"benches": ["trim"]})
    assert all(line["status"] == "not run" for line in judged["cross_wake"])
    assert all(line["status"] == "missed" for line in judged["cross_mean_trimmed"])


def test_worst_corner_comes_first_and_serves_the_other_rows(tmp_path):
    corners = crossings.worst_corners(one_wide_crossing(tmp_path, "fs_rlow", 99.0, 104.5))
    names = [corner["name"] for _, corner in corners]
    assert names.index("fs_rlow_1v98_70c") + 1 == names.index("fs_rlow_1v62_20c")
    rows = {row["name"]: row for row in crossings.project_rows(corners)}
    for name in ("cross_function", "cross_wake", "cross_startup", "cross_trim_step"):
        assert "fs_rlow_1v98_70c" in rows[name]["corners"] and "fs_rlow_1v62_20c" not in rows[name]["corners"]
        assert len(rows[name]["corners"]) == 12
    assert "corners" not in rows["cross_mean_trimmed"]


# drawn blocks at the crossings, through their own configurations

def test_block_rows_sweep_and_keep_their_own_point():
    config = {"spec": [{"name": "a", "figure": "x.a", "max": 10, "unit": "nA", "corners": ["tt"], "reason": "r"},
                       {"name": "b", "figure": "x.b", "min": 1, "unit": "%", "at": {"temp": 27, "vdd": 1.8}}]}
    rows = {row["name"]: row for row in crossings.block_rows(config)}
    assert rows["a"]["at"] == crossings.BLOCK_SWEEP and "corners" not in rows["a"] and "reason" not in rows["a"]
    assert rows["b"]["at"] == {"temp": 27, "vdd": 1.8}
    assert crossings.block_point_words(rows["a"]) == [(1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0)]
    assert crossings.block_point_words(rows["b"]) == [(1.8, 27.0)]


def test_block_configurations_hold_every_crossing_and_the_layout():
    for block, source in crossings.BLOCK_CONFIGS.items():
        text, config = crossings.block_config_text(block, source)
        written = tomllib.loads(text)
        assert written["library"] == config["library"] and "layout" in written["library"]
        assert {corner["name"] for corner in written["corner"]} == {name for name, _, _ in crossings.CROSSINGS}
        assert [bench["name"] for bench in written["bench"]] == [bench["name"] for bench in config["bench"]]
        assert {row["name"] for row in written["spec"]} == {row["name"] for row in config["spec"]}


def test_layout_values_read_as_extracted(tmp_path):
    path = values_file(tmp_path, ["injector_release,sf_rhigh temp=0 vdd=1.62,0.64,nA,layout"])
    assert crossings.read_values(path)[0]["netlist"] == "extracted"


def test_project_configuration_simulates_the_drawn_blocks_extracted():
    project = crossings.load_config(crossings.PROJECT_CONFIG)
    source = crossings.load_config(crossings.SOURCE_CONFIG)
    assert project["cell"] == source["cell"]
    assert {cell["name"] for cell in project["cell"]} == {"hb_core", "hb_start", "hb_sum", "hb_pd"}


def test_block_row_of_typical_only_is_shown_not_judged(tmp_path, monkeypatch):
    config = {"spec": [{"name": "a", "figure": "x.a", "max": 10, "unit": "nA", "corners": ["tt"], "reason": "r"}]}
    row = crossings.block_rows(config)[0]
    assert row["shown_only"] == ["tt"]
    text = crossings.toml_table("[[spec]]", {k: v for k, v in row.items() if k != "shown_only"})
    assert not any("shown_only" in line for line in text)


def test_spread_point_and_trim_code(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "TREE", tmp_path)
    folder = tmp_path / crossings.WORK / "runs" / "stab" / "sf_rhigh" / "spec" / "stab" / "sf_rhigh_temp_27_vdd_1.8"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("* hb_state.raw: nodes 0.000 to 1.800 V, IP 24.10 nA over 6 segments, IC 40.20 "
                                     "nA over 15, outputs 80.00 nA, segment 612.5 kohm\nip_na = 24.100\n"
                                     "ic_na = 40.200\niout_na = 80.000\n")
    assert crossings.spread_point("sf_rhigh") == {"ip_na": 24.1, "ic_na": 40.2, "iout_na": 80.0,
                                                  "segment_kohm": 612.5}
    trim = tmp_path / crossings.WORK / "runs" / "trim" / "sf_rhigh"
    trim.mkdir(parents=True)
    (trim / "sim.log").write_text("trim sf_rhigh temp=0 vdd=1.62: code=15, imean_na=96\n"
                                  "trim sf_rhigh temp=70 vdd=1.98: code=15, imean_na=95\n")
    assert crossings.trim_code("sf_rhigh") == 15
    (trim / "sim.log").write_text("trim sf_rhigh temp=0 vdd=1.62: code=15\ntrim sf_rhigh temp=70 vdd=1.98: code=14\n")
    with pytest.raises(CrossingsError):
        crossings.trim_code("sf_rhigh")
    (folder / "post.log").write_text("ip_na = 24.100\n")
    with pytest.raises(CrossingsError):
        crossings.spread_point("sf_rhigh")
    with pytest.raises(CrossingsError):
        crossings.spread_point("fs_rlow")


def test_block_row_without_temperature_takes_the_corner_point():
    assert crossings.block_point_words({"at": {"vdd": 1.8}}) == [(1.8, 27.0)]
    assert crossings.block_point_words({"at": {"temp": [0, 70]}}) == [(1.8, 0.0), (1.8, 70.0)]


def test_netlist_words_name_the_schematic_cells():
    assert crossings.netlist_words("schematic") == "extracted (hb_dist schematic)"
    assert crossings.netlist_words("extracted") == "extracted"


def test_one_deck_block_bench_gets_its_point_and_the_crossing():
    deck = "hb_dist outputs\n.include $ROOT/build/xschem/hb_dist.spice\nvdd VDD 0 {vdd}\n"
    text = crossings.point_block_deck(crossings.block_deck_text(deck, "ff"), "fs_rlow", "fs", "low",
                                      with_resistor=False)
    assert ".temp 70" in text and ".param vdd=1.98" in text and "parameters_fet_fs.spice" in text
    text = crossings.block_deck_text(deck, "ss")
    assert ".temp 0" in text and ".param vdd=1.62" in text
    with pytest.raises(CrossingsError):
        crossings.block_deck_text(deck + ".temp 27\n", "ss")
