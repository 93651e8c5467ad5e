"""The comparator threshold of the model bench's staircase deck."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402

STEP = 0.002


def staircase(threshold, flips=()):
    levels = [round(-0.02 + STEP * k, 6) for k in range(21)]
    return {level: [(level > threshold) != (level in flips)] for level in levels}


def test_a_clean_staircase_gives_the_boundary():
    assert model_bench.threshold(staircase(0.005), STEP, "q") == pytest.approx(0.005)
    assert model_bench.threshold(staircase(-0.011), STEP, "q") == pytest.approx(-0.011)


def test_a_lone_wrong_decision_far_away_moves_nothing():
    assert model_bench.threshold(staircase(0.005, flips=(-0.016,)), STEP, "q") == pytest.approx(0.005)
    assert model_bench.threshold(staircase(0.005, flips=(0.018,)), STEP, "q") == pytest.approx(0.005)


def test_alternating_decisions_near_the_threshold_centre_it():
    decided = staircase(0.0, flips=(-0.002, 0.002))
    assert abs(model_bench.threshold(decided, STEP, "q") - 0.001) <= STEP


def test_erratic_or_one_sided_decisions_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold(staircase(0.0, flips=(-0.016, -0.012, -0.008, 0.01, 0.014)), STEP, "q")
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold(staircase(0.05), STEP, "q")
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold(staircase(-0.05), STEP, "q")
