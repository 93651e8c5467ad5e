import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

from measure import PERIOD, MeasureError, boxcar_mean, crossings, least_gap, read_wrdata, settle_time, states, triangular_mean  # noqa: E402


def pwm(periods, duty, high, step=1e-9):
    t = np.linspace(0, periods * PERIOD, int(round(periods * PERIOD / step)) + 1)
    v = np.where((t % PERIOD) < duty * PERIOD, high, 0.0)
    return t, v


def test_triangular_mean_of_pwm():
    t, v = pwm(140, 0.25, 4.0)
    assert triangular_mean(t, v, t[-1]) == pytest.approx(1.0, abs=0.01)


def test_triangular_weights_not_boxcar():
    t = np.linspace(0, 128 * PERIOD, 200001)
    v = np.where(t < 32 * PERIOD, 1.0, 0.0)
    # A boxcar would give 0.25; the triangle gives the first quarter 1/8 of its weight.
    assert triangular_mean(t, v, t[-1]) == pytest.approx(0.125, abs=0.002)
    assert boxcar_mean(t, v, 0, t[-1]) == pytest.approx(0.25, abs=0.002)


def test_triangular_mean_needs_the_whole_window():
    t, v = pwm(100, 0.5, 1.0)
    with pytest.raises(MeasureError):
        triangular_mean(t, v, t[-1])


def test_crossings_edge_and_direction():
    t = np.linspace(0, 1e-6, 10001)
    v = np.sin(2 * np.pi * 1e6 * t)
    assert crossings(t, v, 0.5, True) == pytest.approx([1e-6 / 12], abs=1e-10)
    assert crossings(t, v, 0.5, False) == pytest.approx([5e-6 / 12], abs=1e-10)


def ramps(events, t):
    """A drive that moves at 1.8 V/ns from its value at each (time, level) event toward that level."""
    v = np.zeros_like(t)
    for time, level in events:
        start = np.interp(time, t, v)
        step = np.sign(level - start) * 1.8e9 * (t - time)
        moved = np.clip(start + step, min(start, level), max(start, level))
        v = np.where(t >= time, moved, v)
    return v


# With 1 ns edges between 0 and 1.8 V, a rise crosses 0.5 V 0.278 ns after it starts and a fall
# 0.722 ns after it starts, so a gap between starts of D reads D - 0.444 ns.
EDGE = (1.3 - 0.5) / 1.8 * 1e-9


def test_least_gap_both_orders():
    t = np.linspace(0, 200e-9, 20001)
    # first device off at 10 ns, second on at 13 ns; second off at 100 ns, first on at 102 ns
    first = ramps([(0, 1.8), (10e-9, 0.0), (102e-9, 1.8)], t)
    second = ramps([(13e-9, 1.8), (100e-9, 0.0)], t)
    expected = 2e-9 - EDGE
    assert least_gap(t, first, second) == pytest.approx(expected, abs=0.05e-9)
    assert least_gap(t, second, first) == pytest.approx(expected, abs=0.05e-9)
    # the other way round: the smaller gap is now the first one
    first = ramps([(0, 1.8), (10e-9, 0.0), (105e-9, 1.8)], t)
    second = ramps([(11e-9, 1.8), (100e-9, 0.0)], t)
    assert least_gap(t, first, second) == pytest.approx(1e-9 - EDGE, abs=0.05e-9)


def test_least_gap_overlap_is_negative():
    t = np.linspace(0, 100e-9, 10001)
    first = ramps([(0, 1.8), (20e-9, 0.0)], t)
    second = ramps([(16e-9, 1.8)], t)
    assert least_gap(t, first, second) == pytest.approx(-4e-9 - EDGE, abs=0.05e-9)


def test_least_gap_glitch_counts_only_its_own_length():
    t = np.linspace(0, 200e-9, 20001)
    second = ramps([(10e-9, 1.8), (150e-9, 0.0)], t)
    first = ramps([(0, 1.8), (5e-9, 0.0), (40e-9, 1.8), (40.5e-9, 0.0)], t)
    # a blip of the first device's drive to 0.9 V while the second is on, above 0.5 V for 0.444 ns
    gap = least_gap(t, first, second)
    assert gap == pytest.approx(-0.444e-9, abs=0.02e-9)
    assert least_gap(t, second, first) == pytest.approx(gap, abs=1e-12)


def test_states_sign():
    t = np.linspace(0, 3 * PERIOD, 3001)
    outp = np.where(t < PERIOD, 3.3, 0.0)
    outn = np.where(t > 2 * PERIOD, 3.3, 0.0)
    vddh = np.full_like(t, 3.3)
    assert list(states(t, outp, outn, vddh, 0, 3, PERIOD / 2)) == [1, 0, -1]


def test_settle_time_of_a_step():
    t = np.linspace(0, 200 * PERIOD, 400001)
    v = np.where(t > 50 * PERIOD, 1.5, 0.0)
    # the triangle is within 3% once sqrt(0.06) of its rising half lies before the step
    settled = settle_time(t, v, 1.5, 0, 200 * PERIOD, half=16)
    assert settled / PERIOD == pytest.approx(50 + 16 * (1 - 0.06 ** 0.5), abs=1.0)
    settled = settle_time(t, v, 1.5, 0, 200 * PERIOD)
    assert settled / PERIOD == pytest.approx(50 + 64 * (1 - 0.06 ** 0.5), abs=1.0)


def test_settle_time_never():
    t = np.linspace(0, 100 * PERIOD, 100001)
    v = np.where(t > 99 * PERIOD, 1.5, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, v, 1.5, 0, 100 * PERIOD)


def write(path, header, rows):
    with open(path, "w") as stream:
        stream.write(" ".join(header) + "\n")
        for row in rows:
            stream.write(" ".join(str(x) for x in row) + "\n")


def test_read_wrdata_rejects_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), ["a"])
    garbled = tmp_path / "garbled.txt"
    write(garbled, ["time", "a"], [[i * 1e-9, i] for i in range(20)] + [["1e-6", "oops"]])
    with pytest.raises(MeasureError):
        read_wrdata(str(garbled), ["a"])
    good = tmp_path / "good.txt"
    write(good, ["time", "a"], [[i * 1e-9, i] for i in range(20)])
    assert read_wrdata(str(good), ["a"])["a"][3] == 3
    with pytest.raises(MeasureError):
        read_wrdata(str(good), ["b"])


LOOP_COLUMNS = ["time", "v(outp)", "v(outn)", "vload", "psupply", "v(vdd)", "v(vddh)", "v(xdut.strobe)",
                "v(xdut.hsa)", "v(xdut.lsa)", "v(xdut.hsb)", "v(xdut.lsb)", "v(xdut.vgp)", "v(xdut.vgn)"]


def synthetic_loop(folder, duty=0.25, vddh=3.3):
    """outp high for the first `duty` of each period after a 10 ns edge delay, outn low."""
    step = 0.5e-9
    t = np.arange(0, 300 * PERIOD, step)
    phase = t % PERIOD
    high = (phase > 10e-9) & (phase < 10e-9 + duty * PERIOD)
    outp = np.where(high, vddh, 0.0)
    lsa = np.where((phase > 5e-9) & (phase < 13e-9 + duty * PERIOD), 0.0, vddh)  # 5 ns and 3 ns gaps
    hsa = np.where(high, 0.0, vddh)
    strobe = np.where(phase < PERIOD / 2, 1.8, 0.0)
    up = np.clip(t / 5e-6, 0, 1)
    columns = [t, outp, 0 * t, outp * 0.8, 0 * t + 0.5, 1.8 * up, vddh * up, strobe,
               hsa, lsa, 0 * t + vddh, 0 * t + vddh, 0 * t + 0.3, 0 * t + 0.32]
    write(folder / "loop.txt", LOOP_COLUMNS, np.array(columns).T.tolist())


def run_post(script, folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, script)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_loop_post_known_answer(tmp_path):
    synthetic_loop(tmp_path)
    done = run_post("loop_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert values["vout_mean_v"] == pytest.approx(0.25 * 3.3, rel=0.01)
    # load voltage 0.8 x outp: 0.25 x (2.64 V)^2 / 8 ohm = 0.218 W from 0.5 W
    assert values["efficiency_pct"] == pytest.approx(100 * 0.25 * 2.64 ** 2 / 8 / 0.5, rel=0.01)
    assert values["dead_min_ns"] == pytest.approx(3.0, abs=0.6)
    assert values["edge_delay_max_ns"] == pytest.approx(10.0, abs=0.6)
    assert values["ota1_cm_v"] == pytest.approx(0.31, abs=0.001)


def test_loop_post_fails_on_garbled_file(tmp_path):
    synthetic_loop(tmp_path)
    with open(tmp_path / "loop.txt", "a") as stream:
        stream.write("1.0 nan\n")
    assert run_post("loop_post.py", tmp_path).returncode != 0
    (tmp_path / "loop.txt").unlink()
    assert run_post("loop_post.py", tmp_path).returncode != 0


def synthetic_idle(folder, pulse_every=5, current=1.2e-3):
    """A +1 pulse in one period out of pulse_every, else state 0: two changes every pulse_every periods."""
    step = 1e-9
    periods = 60 + 4 * 40
    t = np.linspace(0, periods * PERIOD, int(round(periods * PERIOD / step)) + 1)
    index = (t // PERIOD).astype(int)
    phase = t % PERIOD
    outp = np.where((index % pulse_every == 0) & (phase > 20e-9), 3.3, 0.0)
    columns = [t, outp, 0 * t, 0 * t + 3.3, 0 * t + current]
    write(folder / "idle.txt", ["time", "v(outp)", "v(outn)", "v(vddh)", "isupply"], np.array(columns).T.tolist())


def test_idle_post_known_answer(tmp_path):
    synthetic_idle(tmp_path)
    done = run_post("idle_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert values["switch_pct"] == pytest.approx(40.0, abs=1.0)
    assert values["supply_ma"] == pytest.approx(1.2, rel=0.01)


def test_idle_post_fails_on_short_run(tmp_path):
    synthetic_idle(tmp_path)
    lines = (tmp_path / "idle.txt").read_text().splitlines()
    (tmp_path / "idle.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert run_post("idle_post.py", tmp_path).returncode != 0


def test_trim_loop_post_known_answer(tmp_path):
    # +1 for 5% of each period, then -1 for 4%, VDDH 3.3 V
    for outp_duty, outn_duty, expected in ((0.05, 0.0, 165), (0.0, 0.04, -132)):
        t = np.linspace(0, 180 * PERIOD, 180 * 400 + 1)
        phase = t % PERIOD
        outp = np.where(phase < outp_duty * PERIOD, 3.3, 0.0)
        outn = np.where(phase < outn_duty * PERIOD, 3.3, 0.0)
        write(tmp_path / "trim.txt", ["time", "v(outp)", "v(outn)"], np.array([t, outp, outn]).T.tolist())
        done = run_post("trim_loop_post.py", tmp_path)
        assert done.returncode == 0, done.stderr
        assert float(done.stdout.split(" = ")[1]) == pytest.approx(expected, rel=0.02)
    (tmp_path / "trim.txt").unlink()
    assert run_post("trim_loop_post.py", tmp_path).returncode != 0
