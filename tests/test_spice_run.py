"""Command-bench decks: the corner's header and drawn cells in place of the bench's own."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 85\n.param vdd=1.62\n.param vddh=2.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota1 a b\nr1 a b 1k\n.ends ota1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return header, netlist


def test_drawn_cells_are_dropped_and_the_corner_parameters_come_last(corner):
    header, netlist = corner
    text = spice_run.deck(ROOT / "benches/ota1_offset.sp", header, netlist, {"vin": 0.25})
    lines = text.splitlines()
    assert lines[0].startswith("OTA1 input offset")
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert f".include {ROOT / 'cells/ota1.spice'}" not in text
    assert f".include {ROOT / 'cells/int1.spice'}" in text
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8")
    assert lines[-2:] == [".param vin=0.25", ".end"]
    assert text.count("\n.end\n") == 1


def test_figures_are_read_and_an_error_voids_the_run():
    log = "vos_mv = -1.25\nnoise line\ncmp_p_offset_step = 2.5e-1\n"
    assert spice_run.figures(log) == {"vos_mv": -1.25, "cmp_p_offset_step": 0.25}
    with pytest.raises(spice_run.SpiceError):
        spice_run.figures(log + "Error: comparator P does not flip between 0.2 and 0.8 steps\n")


def test_missing_environment_or_include_fails(corner, monkeypatch, tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.include absent.spice\n.end\n")
    header, netlist = corner
    with pytest.raises(spice_run.SpiceError):
        spice_run.deck(bench, header, netlist)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(spice_run.SpiceError):
        spice_run.environment()


def test_a_run_that_prints_no_expected_figure_fails(corner, tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nr1 a 0 1k\nv1 a 0 {vdd}\n.control\nop\nlet x = v(a)*2\necho x_v = $&x\n.endc\n.end\n")
    assert spice_run.run(bench, "one", expect=["x_v"])["x_v"] == pytest.approx(3.24)
    with pytest.raises(spice_run.SpiceError):
        spice_run.run(bench, "two", expect=["y_v"])
