"""Tests of tools/flow_report.py on hand-written logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import flow_report  # noqa: E402

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""


def timing(setup, hold, slew=0, cap=0, antennas=0):
    return (f"worst slack max {setup}\ncorner = any\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
            f"max_slew_violations = {slew}\nmax_capacitance_violations = {cap}\n"
            f"antenna_violations = {antennas}\n")


def write(tmp_path, route=ROUTE.format(count=0), slow=timing(380.1, 0.31), fast=timing(385.2, 0.12)):
    paths = []
    for name, text in (("route.log", route), ("slow.log", slow), ("fast.log", fast)):
        if text is not None:
            (tmp_path / name).write_text(text)
        paths.append(str(tmp_path / name))
    return paths


def run(tmp_path, capsys, **texts):
    route, slow, fast = write(tmp_path, **texts)
    code = flow_report.main(["--route", route, "--slow", slow, "--fast", fast])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, figures, output.err


def test_known_answer(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert figures["violations"] == "0"
    assert float(figures["slack_slow_ns"]) == pytest.approx(0.31)
    assert float(figures["slack_fast_ns"]) == pytest.approx(0.12)


def test_worst_of_setup_and_hold_either_way(tmp_path, capsys):
    _, figures, _ = run(tmp_path, capsys, slow=timing(-0.42, 0.9), fast=timing(2.5, -0.07))
    assert float(figures["slack_slow_ns"]) == pytest.approx(-0.42)
    assert float(figures["slack_fast_ns"]) == pytest.approx(-0.07)


def test_corners_are_not_swapped(tmp_path, capsys):
    _, figures, _ = run(tmp_path, capsys, slow=timing(1.0, 0.2), fast=timing(1.0, 0.6))
    assert float(figures["slack_slow_ns"]) == pytest.approx(0.2)
    assert float(figures["slack_fast_ns"]) == pytest.approx(0.6)


def test_last_route_count_is_taken(tmp_path, capsys):
    _, figures, _ = run(tmp_path, capsys, route=ROUTE.format(count=3))
    assert figures["violations"] == "3"
    assert figures["route_violations"] == "3"


def test_violations_add_up(tmp_path, capsys):
    _, figures, _ = run(tmp_path, capsys, route=ROUTE.format(count=1),
                        slow=timing(1, 1, slew=2, cap=16, antennas=4), fast=timing(1, 1, cap=8, antennas=4))
    # antennas once, from the slow corner's log
    assert figures["violations"] == str(1 + 2 + 16 + 4 + 8)


@pytest.mark.parametrize("which", ["route", "slow", "fast"])
def test_missing_log_fails(tmp_path, capsys, which):
    code, figures, error = run(tmp_path, capsys, **{which: None})
    assert code == 1
    assert figures == {}
    assert "cannot read" in error


@pytest.mark.parametrize("slow", [
    timing("nan", 0.3),
    timing("INF", 0.3),
    timing(1e30, 0.3),
    timing("0.3ns", 0.3),
    timing(1.0, 0.3).replace("hold_slack_ns = 0.3\n", ""),
    timing(1.0, 0.3) + "setup_slack_ns = 5.0\n",
    timing(1.0, 0.3, slew=1.5),
])
def test_garbled_timing_fails(tmp_path, capsys, slow):
    code, figures, _ = run(tmp_path, capsys, slow=slow)
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("route", ["", "[INFO DRT-0199]   Number of violations = many.\n"])
def test_garbled_route_log_fails(tmp_path, capsys, route):
    code, figures, _ = run(tmp_path, capsys, route=route)
    assert code == 1
    assert figures == {}
