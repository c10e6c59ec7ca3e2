# ---------------------------------------------------------------------------
# test_model_page.py  the agreement table of doc/model.md
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import page  # noqa: E402


def corner(vdd, err, code=7):
    return {"corner": {"vdd": vdd}, "model": {"figures": {"err_pct": err, "code": code, "tc_ppm": 12.34,
                                                          "untrimmed_na": 101.234, "trimmed_27_na": 99.456}}}


@pytest.mark.parametrize("errors", [(0.5, 2.25, 1.0), (2.25, 1.0, 0.5), (1.0, 0.5, 2.25)])
def test_largest_difference_over_the_corners_in_any_order(errors):
    record = {"corners": {name: corner(1.8, err) for name, err in zip(("tt", "ss_cold", "ff_hot"), errors)}}
    lines = page.agreement_lines(record)
    assert "Largest difference over the 3 corners: 2.250% (limit 2%)." in lines
    assert sum(line.endswith("| missed |") for line in lines) == 1
    assert sum(line.endswith("| met |") for line in lines) == 2


def test_agreement_row_of_a_corner():
    lines = page.agreement_lines({"corners": {"ss_cold": corner(1.62, 0.4567, code=11)}})
    assert "| ss_cold | 1.62 | 11 | 0.457 | 12.3 | 101.23 | 99.46 | met |" in lines
    assert "Largest difference over the 1 corners: 0.457% (limit 2%)." in lines


def test_a_corner_without_its_figures_fails():
    record = {"corners": {"tt": corner(1.8, 0.5)}}
    del record["corners"]["tt"]["model"]["figures"]["err_pct"]
    with pytest.raises(KeyError):
        page.agreement_lines(record)
