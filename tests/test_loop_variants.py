"""Parameter handling of the loop variant sweep."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import loop_variants  # noqa: E402


def test_parameters_are_read_and_scaled(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("cin 2.0e-12\nvth_ratio 8.0e-02\n\n")
    base = loop_variants.read_parameters(path)
    assert base == {"cin": 2.0e-12, "vth_ratio": 0.08}
    out = loop_variants.scaled(base, {"vth_ratio": 0.5})
    assert out["vth_ratio"] == pytest.approx(0.04)
    assert out["cin"] == base["cin"]
    assert base["vth_ratio"] == 0.08


def test_garbled_missing_or_empty_parameters_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("cin 2.0e-12 extra\n")
    with pytest.raises(SystemExit):
        loop_variants.read_parameters(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(SystemExit):
        loop_variants.read_parameters(empty)
    with pytest.raises(SystemExit):
        loop_variants.scaled({"cin": 1.0}, {"cfb": 2.0})
    with pytest.raises(ValueError):
        loop_variants.read_parameters(_write(tmp_path / "word.txt", "cin many\n"))


def _write(path, text):
    path.write_text(text)
    return path
