"""The comparator threshold and the loop length that the model bench reads from its decks."""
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
    assert model_bench.threshold(staircase(0.005), "q") == pytest.approx(0.005)
    assert model_bench.threshold(staircase(-0.011), "q") == pytest.approx(-0.011)


def test_a_lone_wrong_decision_far_away_moves_nothing():
    assert model_bench.threshold(staircase(0.005, flips=(-0.016,)), "q") == pytest.approx(0.005)
    assert model_bench.threshold(staircase(0.005, flips=(0.018,)), "q") == pytest.approx(0.005)


def test_alternating_decisions_near_the_threshold_centre_it():
    decided = staircase(0.0, flips=(-0.002, 0.002))
    assert abs(model_bench.threshold(decided, "q") - 0.001) <= STEP


def test_uneven_levels_put_the_boundary_midway():
    decided = {-0.010: [False], -0.004: [False], 0.002: [True], 0.012: [True]}
    assert model_bench.threshold(decided, "q") == pytest.approx(-0.001)


def test_erratic_or_one_sided_decisions_fail():
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold(staircase(0.0, flips=(-0.016, -0.012, -0.008, 0.01, 0.014)), "q")
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold(staircase(0.05), "q")
    with pytest.raises(model_bench.BenchError):
        model_bench.threshold(staircase(-0.05), "q")


def printed(p_threshold, n_threshold, count=41, supply=1.8):
    """The figures the comparator deck prints, a ramp of 2 mV a strobe from -40 mV."""
    figures = {"supply": supply}
    for k in range(count):
        level = -0.04 + STEP * k
        figures[f"level_{k}"] = level
        figures[f"qp_{k}"] = supply if level > p_threshold else 0.0
        figures[f"qn_{k}"] = supply if level > n_threshold else 0.0
    return figures


def test_offsets_are_minus_each_threshold_in_order():
    p_offset, n_offset = model_bench.decisions_offsets(printed(0.011, -0.005))
    assert p_offset == pytest.approx(-0.011)
    assert n_offset == pytest.approx(0.005)
    p_offset, n_offset = model_bench.decisions_offsets(printed(-0.005, 0.011))
    assert p_offset == pytest.approx(0.005)
    assert n_offset == pytest.approx(-0.011)


def test_a_missing_or_undecided_line_fails():
    figures = printed(0.0, 0.0)
    del figures["qn_7"]
    with pytest.raises(model_bench.BenchError):
        model_bench.decisions_offsets(figures)
    figures = printed(0.0, 0.0)
    figures["qp_30"] = 0.9
    with pytest.raises(model_bench.BenchError):
        model_bench.decisions_offsets(figures)
    figures = printed(0.0, 0.0)
    del figures["supply"]
    with pytest.raises(model_bench.BenchError):
        model_bench.decisions_offsets(figures)
    with pytest.raises(model_bench.BenchError):
        model_bench.decisions_offsets({"supply": 1.8})


def test_levels_that_do_not_rise_fail():
    figures = printed(0.0, 0.0)
    figures["level_12"], figures["level_13"] = figures["level_13"], figures["level_12"]
    with pytest.raises(model_bench.BenchError):
        model_bench.decisions_offsets(figures)


LOOP = """bordrive loop
.include harness.inc
.param vin=0.5 clock_start={26*period} periods=%s
.tran 1n {periods*period} 0 10n
.end
"""


def test_the_loop_length_is_read_from_the_deck(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text(LOOP % "180")
    assert model_bench.loop_periods(str(deck)) == 180
    deck.write_text(LOOP % "300")
    assert model_bench.loop_periods(str(deck)) == 300


def test_a_loop_deck_without_one_period_count_fails(tmp_path):
    deck = tmp_path / "loop.sp"
    deck.write_text(LOOP.replace(" periods=%s", ""))
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_periods(str(deck))
    deck.write_text((LOOP % "180") + ".param periods=200\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_periods(str(deck))
    deck.write_text((LOOP % "180").replace("{periods*period}", "{200*period}"))
    with pytest.raises(model_bench.BenchError):
        model_bench.loop_periods(str(deck))


def test_a_deck_takes_its_drawn_cells_from_the_netlist(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "parts.inc").write_text(".include ../cells/int1.spice\n.param period=390.625n\n")
    (benches / "deck.sp").write_text("title\n.include ../cells/bias.spice\n.include ../cells/ota1.spice\n"
                                     ".include parts.inc\nvvdd vdd 0 {vdd}\n.end\n")
    spice = object.__new__(model_bench.Spice)
    spice.drawn = {"ota1", "int1"}
    lines = spice.body(str(benches / "deck.sp"))
    assert lines == [f".include {tmp_path}/cells/bias.spice", ".param period=390.625n", "vvdd vdd 0 {vdd}", ".end"]
