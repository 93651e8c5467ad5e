"""Pairing of the efficiency sweep's values."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import efficiency_csv  # noqa: E402


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_rows_pair_by_input_and_sort(tmp_path):
    path = write(tmp_path / "values.csv", [
        "efficiency_sweep,tt vin=0.35,90.5,%,configured",
        "load_power_sweep,tt vin=0.35,143.3,mW,configured",
        "efficiency_sweep,tt vin=0.05,83.9,%,configured",
        "load_power_sweep,tt vin=0.05,4.75,mW,configured",
        "vout_dc,tt vin=0.05,0.154,V,configured",
    ])
    assert efficiency_csv.pairs(path) == [(0.05, 4.75, 83.9), (0.35, 143.3, 90.5)]


def test_unpaired_or_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        efficiency_csv.pairs(write(tmp_path / "a.csv", ["efficiency_sweep,tt vin=0.35,90.5,%,configured"]))
    with pytest.raises(ValueError):
        efficiency_csv.pairs(write(tmp_path / "b.csv", ["efficiency_sweep,tt,90.5,%,configured"]))
    with pytest.raises(ValueError):
        efficiency_csv.pairs(write(tmp_path / "c.csv", ["load_power_sweep,tt vin=0.1,many,mW,configured",
                                                        "efficiency_sweep,tt vin=0.1,90,%,configured"]))
    (tmp_path / "d.csv").write_text("x,y\n1,2\n")
    with pytest.raises(ValueError):
        efficiency_csv.pairs(tmp_path / "d.csv")
