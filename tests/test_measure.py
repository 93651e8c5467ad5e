import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

from measure import PERIOD, MeasureError, boxcar_mean, crossings, least_gap, read_wrdata, settle_time, states, supplies_up, triangular_mean  # noqa: E402
import loop_post  # noqa: E402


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
    # a clean step reads as its own time, whatever the window
    assert settle_time(t, v, 1.5, half=16) / PERIOD == pytest.approx(50, abs=0.05)
    assert settle_time(t, v, 1.5) / PERIOD == pytest.approx(50, abs=0.05)
    v = np.where(t > 80 * PERIOD, 1.5, 0.0)
    assert settle_time(t, v, 1.5) / PERIOD == pytest.approx(80, abs=0.05)


def test_settle_time_of_a_slow_approach():
    # A step at period 20 to 10% short of final, which is reached at period 60, reads between the
    # two, later the longer the tail; the triangle gives 43 periods here.
    t = np.linspace(0, 200 * PERIOD, 400001)
    v = np.where(t > 20 * PERIOD, np.where(t > 60 * PERIOD, 1.5, 1.35), 0.0)
    assert settle_time(t, v, 1.5) / PERIOD == pytest.approx(43, abs=0.05)
    v = np.where(t > 20 * PERIOD, np.where(t > 80 * PERIOD, 1.5, 1.35), 0.0)
    assert settle_time(t, v, 1.5) / PERIOD == pytest.approx(63, abs=0.05)


def test_settle_time_never_or_always():
    t = np.linspace(0, 100 * PERIOD, 100001)
    v = np.where(t > 99 * PERIOD, 1.5, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, v, 1.5)
    with pytest.raises(MeasureError):
        settle_time(t, 0 * t + 1.5, 1.5)
    with pytest.raises(MeasureError):
        settle_time(t[:20000], v[:20000], 1.5)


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


LOOP_COLUMNS = ["time", "v(outp)", "v(outn)", "vload", "i(vspeaker)", "psupply", "v(vdd)", "v(vddh)", "v(clk)", "v(xdut.strobe)",
                "v(xdut.hsa)", "v(xdut.lsa)", "v(xdut.hsb)", "v(xdut.lsb)", "v(xdut.vgp)", "v(xdut.vgn)",
                "v(xdut.v2p)", "v(xdut.v2n)", "v(xdut.vcm_ota)"]


STEPS = 625  # samples a period, so every edge below falls on a sample
STEP = PERIOD / STEPS
# A sampled step between 0 and 3.3 V crosses 0.5 V 0.15 of a sample into it rising and 0.85 falling,
# so a gap between two such steps reads 0.7 of a sample short.
GAP_READ_SHORT = (1 - 2 * 0.5 / 3.3) * STEP


def leg(phase, start, width, on_gap, off_gap, vddh):
    """A leg high for `width` samples from sample `start` of each period. Its low-side drive goes off
    `on_gap` samples before the high side turns on, and back on `off_gap` samples after it turns off."""
    high = (phase >= start) & (phase < start + width)
    low_off = (phase >= start - on_gap) & (phase < start + width + off_gap)
    return np.where(high, vddh, 0.0), np.where(high, 0.0, vddh), np.where(low_off, 0.0, vddh)


def synthetic_loop(folder, gaps_a=(8, 6), gaps_b=(7, 4), ramps_us=(4.0, 8.0), first=100, clock=26, load_ohm=8):
    """Leg a high for 187 samples from 16 after the strobe (24 in odd periods), leg b high for 62
    from sample 320, both from period `first` on; gaps in samples of 0.625 ns; supplies ramp linearly
    from zero over ramps_us. Supply power is 5 W before loop_post's window (the last WINDOW periods),
    then 0.4 W and 0.6 W in its two halves, and the load sees 0.8 and then 0.7 of the bridge voltage
    across load_ohm."""
    vddh = 3.3
    sample = np.arange(300 * STEPS)
    t = sample * STEP
    index, phase = sample // STEPS, sample % STEPS
    delay = np.where(index % 2, 24, 16)
    outp, hsa, lsa = leg(phase, delay, 187, *gaps_a, vddh)
    outn, hsb, lsb = leg(phase, 320, 62, *gaps_b, vddh)
    running = index >= first
    outp, outn = np.where(running, outp, 0.0), np.where(running, outn, 0.0)
    hsa, hsb = np.where(running, hsa, vddh), np.where(running, hsb, vddh)
    lsa, lsb = np.where(running, lsa, vddh), np.where(running, lsb, vddh)
    opens, middle = 300 - loop_post.WINDOW, 300 - loop_post.WINDOW // 2
    psupply = np.where(index < opens, 5.0, np.where(index < middle, 0.4, 0.6))
    strobe = np.where(phase < STEPS // 2, 1.8, 0.0)
    clk = np.where((index >= clock) & (phase >= 2) & (phase < STEPS // 2 + 2), 1.8, 0.0)
    vdd = 1.8 * np.clip(t / (ramps_us[0] * 1e-6), 0, 1)
    vddh_ramp = vddh * np.clip(t / (ramps_us[1] * 1e-6), 0, 1)
    constant = np.ones_like(t)
    load_share = np.where(index < middle, 0.8, 0.7)
    vload = load_share * (outp - outn)
    columns = [t, outp, outn, vload, vload / load_ohm, psupply, vdd, vddh_ramp, clk, strobe, hsa, lsa, hsb, lsb,
               0.30 * constant, 0.32 * constant, 0.40 * constant, 0.44 * constant, 0.30 * constant]
    np.savetxt(folder / "loop.txt", np.array(columns).T, header=" ".join(LOOP_COLUMNS), comments="")


def run_post(script, folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, script)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def post_values(script, folder):
    done = run_post(script, folder)
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


def test_loop_post_known_answer(tmp_path):
    synthetic_loop(tmp_path)
    values = post_values("loop_post.py", tmp_path)
    assert values["vout_mean_v"] == pytest.approx(0.2 * 3.3, rel=0.002)
    # the bridge high for 249 of 625 samples, the window's halves at 2.64 and 2.31 V on the load
    load_mw = 1e3 * 249 / 625 * (2.64 ** 2 + 2.31 ** 2) / 2 / 8
    assert values["load_mw"] == pytest.approx(load_mw, rel=0.005)
    assert values["efficiency_pct"] == pytest.approx(load_mw / 5, rel=0.005)
    assert values["dead_min_ns"] == pytest.approx(1e9 * (4 * STEP - GAP_READ_SHORT), abs=0.05)
    assert values["edge_delay_max_ns"] == pytest.approx(1e9 * 24 * STEP, abs=0.05)
    # the output starts at period 100 and the supplies are up at 0.9 x 8 us
    assert values["settle_us"] == pytest.approx(1e6 * (100 * PERIOD - 7.2e-6), abs=0.02)
    # the clock arrives at period 26
    assert values["restart_settle_us"] == pytest.approx(1e6 * (100 - 26) * PERIOD, abs=0.02)
    assert values["ota1_cm_v"] == pytest.approx(0.31, abs=0.001)
    assert values["ota2_cm_v"] == pytest.approx(0.42, abs=0.001)
    assert values["ota1_cm_offset_mv"] == pytest.approx(10, abs=0.5)
    assert values["ota2_cm_offset_mv"] == pytest.approx(120, abs=0.5)


def test_loop_post_load_power_follows_the_speaker(tmp_path):
    # the same bridge voltage into 4 ohm carries twice the power
    synthetic_loop(tmp_path, load_ohm=4)
    values = post_values("loop_post.py", tmp_path)
    load_mw = 1e3 * 249 / 625 * (2.64 ** 2 + 2.31 ** 2) / 2 / 4
    assert values["load_mw"] == pytest.approx(load_mw, rel=0.005)
    assert values["efficiency_pct"] == pytest.approx(load_mw / 5, rel=0.005)


def test_loop_post_worst_in_either_order(tmp_path):
    # the smaller gap and the later supply on the other side
    synthetic_loop(tmp_path, gaps_a=(4, 7), gaps_b=(6, 8), ramps_us=(8.0, 4.0), first=60)
    values = post_values("loop_post.py", tmp_path)
    assert values["dead_min_ns"] == pytest.approx(1e9 * (4 * STEP - GAP_READ_SHORT), abs=0.05)
    assert values["settle_us"] == pytest.approx(1e6 * (60 * PERIOD - 7.2e-6), abs=0.02)


def test_loop_post_restart_never_before_the_clock(tmp_path):
    # the output starts two periods before the clock's period, as an early step would read
    synthetic_loop(tmp_path, first=24, clock=26)
    values = post_values("loop_post.py", tmp_path)
    assert values["restart_settle_us"] == 0
    assert values["settle_us"] == pytest.approx(1e6 * (24 * PERIOD - 7.2e-6), abs=0.02)


def test_loop_post_fails_without_a_clock(tmp_path):
    synthetic_loop(tmp_path, clock=400)
    assert run_post("loop_post.py", tmp_path).returncode != 0


def test_supplies_up_takes_the_later_supply():
    t = np.linspace(0, 10e-6, 10001)
    early, late = np.clip(t / 4e-6, 0, 1) * 1.8, np.clip(t / 8e-6, 0, 1) * 3.3
    assert supplies_up(t, (early, late)) == pytest.approx(7.2e-6, abs=2e-8)
    assert supplies_up(t, (late, early)) == pytest.approx(7.2e-6, abs=2e-8)
    with pytest.raises(MeasureError):
        supplies_up(t, (early, 0 * t))


def test_loop_post_fails_on_garbled_file(tmp_path):
    synthetic_loop(tmp_path)
    with open(tmp_path / "loop.txt", "a") as stream:
        stream.write("1.0 nan\n")
    assert run_post("loop_post.py", tmp_path).returncode != 0
    (tmp_path / "loop.txt").unlink()
    assert run_post("loop_post.py", tmp_path).returncode != 0


def synthetic_idle(folder):
    """Each measured part of the four idle segments pulses every 3, 5, 6 and 10 periods with 1.0 to
    1.6 mA; the first 60 periods and each segment's first 10 toggle every period at 9 mA."""
    step = 1e-9
    periods = 60 + 4 * 40
    t = np.linspace(0, periods * PERIOD, int(round(periods * PERIOD / step)) + 1)
    index = (t // PERIOD).astype(int)
    phase = t % PERIOD
    segment = np.clip((index - 60) // 40, -1, 3)
    measured = (index >= 60) & ((index - 60) % 40 >= 10)
    every = np.array([3, 5, 6, 10])[np.clip(segment, 0, 3)]
    pulse = np.where(measured, index % every == 0, index % 2 == 0)
    outp = np.where(pulse & (phase > 20e-9), 3.3, 0.0)
    current = np.where(measured, 1.0e-3 + 0.2e-3 * segment, 9e-3)
    columns = [t, outp, 0 * t, 0 * t + 3.3, current]
    write(folder / "idle.txt", ["time", "v(outp)", "v(outn)", "v(vddh)", "isupply"], np.array(columns).T.tolist())


def test_idle_post_known_answer(tmp_path):
    synthetic_idle(tmp_path)
    values = post_values("idle_post.py", tmp_path)
    # Each segment reads 31 states from the period before its measured part, a toggling one; a
    # pulse every 3, 5, 6 and 10 periods then gives 19, 12, 10 and 6 changes in 30.
    expected = 0
    for segment, every in enumerate((3, 5, 6, 10)):
        first = 60 + 40 * segment + 10
        pattern = [(first - 1) % 2 == 0] + [index % every == 0 for index in range(first, first + 30)]
        expected += sum(a != b for a, b in zip(pattern, pattern[1:])) / 30 * 25
    assert values["switch_pct"] == pytest.approx(expected, abs=0.01)
    assert values["supply_ma"] == pytest.approx(1.3, rel=0.005)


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
