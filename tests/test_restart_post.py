import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from measure import PERIOD, MeasureError  # noqa: E402
from restart_post import figures  # noqa: E402

ARRIVE = 10e-6
STEP = 2e-9


def write_run(path, duty_after, delay=0.0, periods=64, sign=1, clock=True):
    """A bridge at zero until the clock arrives, then a PWM of the given duty from `delay` later."""
    t = np.arange(0, ARRIVE + periods * PERIOD + STEP / 2, STEP)
    phase = (t % PERIOD) / PERIOD
    pulse = (phase < duty_after) & (t >= ARRIVE + delay)
    outp = np.where(pulse & (sign > 0), 3.3, 0.0)
    outn = np.where(pulse & (sign < 0), 3.3, 0.0)
    running = (t >= ARRIVE) & clock
    clk = np.where(running & (((t - ARRIVE) % PERIOD) < PERIOD / 2), 1.8, 0.0)
    with open(path, "w") as stream:
        stream.write("time v(outp) v(outn) v(clk)\n")
        for row in zip(t, outp, outn, clk):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def test_clean_start_reads_the_first_window_centre(tmp_path):
    values = figures(write_run(tmp_path / "restart.txt", 0.5))
    assert values["restart_vout_v"] == pytest.approx(1.65, abs=0.01)
    assert values["restart_settle_us"] == pytest.approx(1e6 * 20 * PERIOD, abs=0.1)


def test_late_start_counts_from_the_clock(tmp_path):
    # a step 10 us after the clock reads 0.755 half-windows later
    late = figures(write_run(tmp_path / "late.txt", 0.5, delay=10e-6))["restart_settle_us"]
    assert late == pytest.approx(10 + 1e6 * 0.755 * 20 * PERIOD, abs=0.6)


def test_negative_output(tmp_path):
    values = figures(write_run(tmp_path / "restart.txt", 0.25, sign=-1))
    assert values["restart_vout_v"] == pytest.approx(-0.825, abs=0.01)
    assert values["restart_settle_us"] == pytest.approx(1e6 * 20 * PERIOD, abs=0.1)


def test_no_clock_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(write_run(tmp_path / "restart.txt", 0.5, clock=False))


def test_output_without_a_mean_fails(tmp_path):
    path = write_run(tmp_path / "restart.txt", 0.5, delay=70 * PERIOD)
    with pytest.raises(MeasureError):
        figures(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        figures(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp) v(outn) v(clk)\n0 1 2\n1e-9 x 2 3\n")
    with pytest.raises(MeasureError):
        figures(str(garbled))
