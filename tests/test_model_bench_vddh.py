"""The model bench's header at another VDDH."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402


class Header:
    def __init__(self, path):
        self.header = str(path)


def write(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return Header(path)


def test_vddh_is_replaced_and_nothing_else(tmp_path):
    spice = write(tmp_path, "* ss_cold\n.temp -40\n.param vdd=1.62\n.param vddh=2.7\n.include x.spice\n")
    path = model_bench.header_at_vddh(spice, 3.6, str(tmp_path / "top"))
    text = pathlib.Path(path).read_text()
    assert ".param vddh=3.6\n" in text
    assert "vddh=2.7" not in text
    assert ".param vdd=1.62\n" in text
    assert text.count("\n") == 5


def test_a_header_without_or_with_two_vddh_lines_stops(tmp_path):
    for text in (".param vdd=1.8\n", ".param vddh=3.3\n.param vddh=2.7\n", ""):
        spice = write(tmp_path, text)
        with pytest.raises(model_bench.BenchError):
            model_bench.header_at_vddh(spice, 3.6, str(tmp_path / "top"))
