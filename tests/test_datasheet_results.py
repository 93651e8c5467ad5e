"""The datasheet's results table against a small values file."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_results  # noqa: E402

CASE = ROOT / "tests/cases/values_small.csv"
ROWS = [
    {"name": "vout_dc", "figure": "loop.vout_mean_v", "min": 1.455, "max": 1.545, "unit": "V"},
    {"name": "thd_n", "figure": "model.thdn_pct", "max": 0.1, "unit": "%"},
    {"name": "psrr", "figure": "model.psrr_db", "min": 60, "unit": "dB", "stretch": True},
]


def test_typical_least_and_greatest_with_their_corners():
    text = datasheet_results.table(ROWS, datasheet_results.read_values(CASE), "run A")
    assert "1.455 to 1.545 V" in text
    lines = text.split("* - vout_dc")[1].splitlines()[1:6]
    assert lines[1].strip() == "- 1.501"
    assert lines[2].strip() == "- 1.489 (ff_cold)"
    assert lines[3].strip() == "- 1.512 (ss_hot)"
    assert lines[4].strip() == "- extracted"


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    entries = [("a", 2.0, "layout"), ("b", -3.0, "layout"), ("c", 5.0, "layout")][::order]
    least, greatest = datasheet_results.extremes(entries)
    assert least == ("b", -3.0, "layout")
    assert greatest == ("c", 5.0, "layout")


def test_model_rows_say_so_and_missing_rows_are_listed():
    text = datasheet_results.table(ROWS, datasheet_results.read_values(CASE), "run A")
    thd = text.split("* - thd_n")[1].splitlines()[1:6]
    assert thd[0].strip() == "- ≤ 0.1 %"
    assert thd[4].strip() == "- model"
    assert "Rows with no value in this run: psrr." in text
    assert "values of run A" in text.splitlines()[0]


def test_garbled_and_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nvout_dc,tt,one,V,layout\n")
    with pytest.raises(ValueError):
        datasheet_results.read_values(garbled)
    wrong = tmp_path / "other.csv"
    wrong.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        datasheet_results.read_values(wrong)
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ValueError):
        datasheet_results.read_values(empty)
    result = subprocess.run([sys.executable, str(ROOT / "tools/datasheet_results.py"), "signoff/bordrive.toml",
                             str(tmp_path / "absent.csv"), "--run", "x", "--out", str(tmp_path / "out.rst")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.rst").exists()


def test_rows_of_the_configuration_include_the_locked_file():
    rows = datasheet_results.load_rows(ROOT / "signoff/bordrive.toml")
    names = [row["name"] for row in rows]
    assert names[0] == "vout_dc"
    assert "sequence_current" in names


def test_configured_netlists_name_the_drawn_cells(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nvout_dc,tt,1.5,V,configured\n")
    config = tmp_path / "signoff" / "part.toml"
    config.parent.mkdir()
    config.write_text('[[cell]]\nname = "ota1"\nlayout = "a.gds"\n\n[[cell]]\nname = "bias"\n')
    drawn = datasheet_results.drawn_cells(config)
    assert drawn == ["ota1"]
    text = datasheet_results.table(ROWS[:1], datasheet_results.read_values(values), "run B", drawn)
    assert "extracted ota1 where the bench has them, other blocks schematic" in text
    plain = datasheet_results.table(ROWS[:1], datasheet_results.read_values(values), "run B")
    assert plain.split("* - vout_dc")[1].splitlines()[5].strip() == "- schematic"
