"""The comparator offset bench's staircases against their generator."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import offset_ramp  # noqa: E402


def test_levels_reach_both_sides_of_the_threshold():
    levels = offset_ramp.levels()
    assert levels[0] == 0.0
    assert abs(levels[1] - 0.2) < 1e-12
    assert abs(levels[-1] - 0.8) < 1e-12
    assert all(b > a for a, b in zip(levels[1:], levels[2:]))


def test_each_node_carries_half_the_setting_with_opposite_signs():
    text = offset_ramp.pwl("vtest", "node", 1) + "\n" + offset_ramp.pwl("vtest_n", "node_n", -1)
    values = re.findall(r"\{0\.9([+-]\d\.\d+)\*vddh", text)
    half = len(values) // 2
    positive = [float(v) for v in values[:half]]
    negative = [float(v) for v in values[half:]]
    assert max(positive) == 0.4
    assert min(negative) == -0.4
    assert all(p == -n for p, n in zip(positive, negative))


def test_settings_follow_the_clock_period():
    text = offset_ramp.pwl("vtest", "node", 1)
    times = [float(t) for t in re.findall(r"([\d.]+)n ", text)]
    starts = times[0::2]
    assert starts[0] == 590.6
    assert all(abs((b - a) - 390.6) < 1e-6 for a, b in zip(starts, starts[1:]))


def test_committed_include_is_current(tmp_path):
    fresh = tmp_path / "ramp.inc"
    subprocess.run([sys.executable, str(ROOT / "tools" / "offset_ramp.py"), str(fresh)], check=True)
    committed = ROOT / "benches" / "comparator_offset_ramp.inc"
    assert fresh.read_text() == committed.read_text()
