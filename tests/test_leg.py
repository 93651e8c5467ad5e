import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

from leg_post import figures, oxide_stress, peak_slew, run_counts  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
VDDH = 3.3
STEP = 10e-12
STOP = 1.5e-6

RUSAGE = """Total iterations = 51234
Transient iterations = 51230
Accepted timepoints = 8001
Rejected timepoints = 377
"""


def pwl(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def ramp(start, slew, low, high):
    """Two corners of a ramp from low to high (or back) at slew V/s starting at start."""
    return [(start, low), (start + abs(high - low) / slew, high)]


def case(t, supply, hard_at, back_at, up, slew_hard, slew_back, hs_peak, ls_dip, gap_hard):
    """One case's waveforms. Up: the input rises at hard_at, the nfet's drive falls from 2 ns on
    (a 1 ns edge), the node rises at slew_hard from 4 ns, and the pfet's drive crosses 0.5 V
    gap_hard after the nfet's did. At back_at the devices swap back 6 ns apart and the node
    returns at slew_back from 3 ns. Down is the mirror, with the pfet turning off at hard_at.
    Each gate goes beyond its rail once for 1 ns, while its device is off."""
    edges = ramp(hard_at, 1.8e9, 0, VDD) + ramp(back_at, 1.8e9, VDD, 0)
    if not up:
        edges = ramp(0.5e-6, 1.8e9, 0, VDD) + ramp(hard_at, 1.8e9, VDD, 0) + ramp(back_at, 1.8e9, 0, VDD)
    drive_in = [(0, 0)] + edges + [(STOP, edges[-1][1])]

    # drive of the device turning off at hard_at, and of its partner
    off = ramp(hard_at + 2e-9, VDDH * 1e9, VDDH, 0) + ramp(back_at + 8e-9, VDDH * 1e9, 0, VDDH)
    off_cross = hard_at + 2e-9 + (VDDH - 0.5) / VDDH * 1e-9
    on = ramp(off_cross + gap_hard - 0.5 / VDDH * 1e-9, VDDH * 1e9, 0, VDDH) + ramp(back_at + 2e-9, VDDH * 1e9, VDDH, 0)
    off = pwl([(0, VDDH)] + off + [(STOP, VDDH)], t)
    on = pwl([(0, 0)] + on + [(STOP, 0)], t)

    high, low = (VDDH, 0.0) if up else (0.0, VDDH)
    node = [(0, 0)]
    if not up:
        node += ramp(0.5e-6, 1e9, 0, VDDH)
    node += ramp(hard_at + 4e-9, slew_hard, low, high) + ramp(back_at + 3e-9, slew_back, high, low)
    node = pwl(node + [(STOP, low)], t)

    ndrive, pdrive = (off, on) if up else (on, off)
    # the pfet is off before hard_at in up and between the edges in down, the nfet the other way
    quiet_early, quiet_between = hard_at - 0.2e-6, hard_at + 0.1e-6
    hs_at, ls_at = (quiet_early, quiet_between) if up else (quiet_between, quiet_early)
    hs = VDDH * supply - pdrive * supply + hs_peak * bump(t, hs_at)
    ls = ndrive * supply - ls_dip * bump(t, ls_at)
    current = np.full_like(t, 0.3 if up else -0.3)
    return [pwl(drive_in, t), node, hs, ls, current]


def bump(t, at):
    return pwl([(0, 0), (at, 0), (at + 0.5e-9, 1), (at + 1e-9, 0), (STOP, 0)], t)


def synthetic(folder, up=(4e9, 5e9, 0.12, 0.02, 3e-9), down=(6e9, 2e9, 0.04, 0.2, 1.5e-9)):
    t = np.arange(0, STOP + STEP / 2, STEP)
    supply = pwl([(0, 0), (0.1e-6, 1), (STOP, 1)], t)
    columns = [t, VDD * supply]
    for params, is_up in ((up, True), (down, False)):
        columns += [VDDH * supply] + case(t, supply, 1.0e-6, 1.2e-6, is_up, *params)
    header = ["time", "v(vdd)", "v(vddh_up)", "v(in_up)", "v(out_up)", "v(hs_up)", "v(ls_up)", "i(lspeaker_up)",
              "v(vddh_down)", "v(in_down)", "v(out_down)", "v(hs_down)", "v(ls_down)", "i(lspeaker_down)"]
    np.savetxt(folder / "leg.txt", np.array(columns).T, header=" ".join(header), comments="")
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + RUSAGE)


def test_peak_slew_known_answer():
    t = np.array([0, 1e-9, 2e-9, 2.5e-9, 5e-9])
    v = np.array([0, 0, 4, 4, 0])
    # 4 V/ns up, then 1.6 V/ns down
    assert peak_slew(t, v, 0, 5e-9) == pytest.approx(4e9, rel=1e-6)
    assert peak_slew(t, v, 2.5e-9, 5e-9) == pytest.approx(1.6e9, rel=1e-6)
    with pytest.raises(MeasureError):
        peak_slew(t, v, 0, 6e-9)


def test_leg_known_answer(tmp_path):
    synthetic(tmp_path)
    values = figures(str(tmp_path))
    assert values["up_slew_v_ns"] == pytest.approx(5.0, rel=0.01)
    assert values["down_slew_v_ns"] == pytest.approx(6.0, rel=0.01)
    assert values["up_hs_above_vddh_v"] == pytest.approx(0.12, abs=0.002)
    assert values["up_ls_below_vss_v"] == pytest.approx(0.02, abs=0.002)
    assert values["down_ls_below_vss_v"] == pytest.approx(0.2, abs=0.002)
    assert values["up_dead_ns"] == pytest.approx(3.0, abs=0.02)
    assert values["down_dead_ns"] == pytest.approx(1.5, abs=0.02)
    # input at 0.9 V 0.5 ns after its start, node at 1.65 V 4 ns plus half its ramp after it
    assert values["up_delay_ns"] == pytest.approx(4 + 1.65 / 4 - 0.5, abs=0.02)
    assert values["down_delay_ns"] == pytest.approx(4 + 1.65 / 6 - 0.5, abs=0.02)
    assert values["up_load_ma"] == pytest.approx(300, rel=1e-6)
    assert values["down_load_ma"] == pytest.approx(300, rel=1e-6)
    assert values["newton_iterations"] == 51234
    assert values["accepted_points"] == 8001
    assert values["rejected_points"] == 377


def test_oxide_stress_known_answer():
    gate = np.array([0.0, -0.2, 0.0, 3.3, 3.3])
    source = np.zeros(5)
    drain = np.array([0.0, 4.9, 5.1, 0.0, -0.7])
    # |Vgs| peaks at the gate's top, |Vgd| where the gate dips as the drain rises
    assert oxide_stress(gate, source, drain) == pytest.approx((3.3, 5.1))
    # a pfet, off with its drain below vss at the end
    vddh = np.full(5, 3.3)
    assert oxide_stress(np.array([3.3, 3.4, 0.0, 0.0, 3.3]), vddh,
                        np.array([3.3, 3.3, 3.4, 3.3, -0.7])) == pytest.approx((3.3, 4.0))
    with pytest.raises(MeasureError):
        oxide_stress(gate, source, drain[:3])
    with pytest.raises(MeasureError):
        oxide_stress(np.array([]), np.array([]), np.array([]))


def overshoot(folder, up_node, up_gate, down_node, down_gate, at=1.05e-6):
    """Add to leg.txt a 1 ns bump while each case's node sits at its far rail: the up node above
    VDDH with the nfet's gate below vss, the down node below vss with the pfet's gate above VDDH."""
    path = folder / "leg.txt"
    header = path.read_text().splitlines()[0].split()
    table = np.loadtxt(path, skiprows=1)
    shape = bump(table[:, 0], at)
    for column, amount in (("v(out_up)", up_node), ("v(ls_up)", -up_gate), ("v(out_down)", -down_node),
                           ("v(hs_down)", down_gate)):
        table[:, header.index(column)] += amount * shape
    np.savetxt(path, table, header=" ".join(header), comments="")


def test_leg_oxide_known_answer_and_worst(tmp_path):
    synthetic(tmp_path)
    overshoot(tmp_path, 1.0, 0.4, 0.8, 0.3)
    first = figures(str(tmp_path))
    assert first["up_nfet_vgd_v"] == pytest.approx(VDDH + 1.4, abs=0.005)
    assert first["up_pfet_vgd_v"] == pytest.approx(VDDH + 1.0, abs=0.005)
    assert first["down_pfet_vgd_v"] == pytest.approx(VDDH + 1.1, abs=0.005)
    assert first["down_nfet_vgd_v"] == pytest.approx(VDDH + 0.8, abs=0.005)
    assert first["up_pfet_vgs_v"] == pytest.approx(VDDH, abs=0.005)
    assert first["down_nfet_vgs_v"] == pytest.approx(VDDH, abs=0.005)
    assert first["pfet_vgd_v"] == pytest.approx(VDDH + 1.1, abs=0.005)
    assert first["nfet_vgd_v"] == pytest.approx(VDDH + 1.4, abs=0.005)
    assert first["gate_vgd_v"] == pytest.approx(VDDH + 1.4, abs=0.005)
    assert first["gate_vgs_v"] == pytest.approx(VDDH, abs=0.005)

    # the larger stress now in the down case
    synthetic(tmp_path)
    overshoot(tmp_path, 0.5, 0.1, 1.2, 0.5)
    second = figures(str(tmp_path))
    assert second["pfet_vgd_v"] == pytest.approx(VDDH + 1.7, abs=0.005)
    assert second["nfet_vgd_v"] == pytest.approx(VDDH + 1.2, abs=0.005)
    assert second["gate_vgd_v"] == pytest.approx(VDDH + 1.7, abs=0.005)


def test_leg_worst_in_both_orders(tmp_path):
    synthetic(tmp_path)
    first = figures(str(tmp_path))
    assert first["slew_v_ns"] == pytest.approx(6.0, rel=0.01)
    assert first["hs_above_vddh_v"] == pytest.approx(0.12, abs=0.002)
    assert first["ls_below_vss_v"] == pytest.approx(0.2, abs=0.002)
    assert first["gate_overshoot_v"] == pytest.approx(0.2, abs=0.002)
    assert first["dead_ns"] == pytest.approx(1.5, abs=0.02)
    assert first["delay_ns"] == pytest.approx(first["up_delay_ns"], abs=1e-6)

    # the cases swapped: up now carries the fast slew, the short gap and the larger dip
    synthetic(tmp_path, up=(7e9, 2e9, 0.03, 0.25, 1.2e-9), down=(3e9, 5e9, 0.15, 0.01, 2.5e-9))
    second = figures(str(tmp_path))
    assert second["slew_v_ns"] == pytest.approx(7.0, rel=0.01)
    assert second["hs_above_vddh_v"] == pytest.approx(0.15, abs=0.002)
    assert second["ls_below_vss_v"] == pytest.approx(0.25, abs=0.002)
    assert second["gate_overshoot_v"] == pytest.approx(0.25, abs=0.002)
    assert second["dead_ns"] == pytest.approx(1.2, abs=0.02)
    assert second["delay_ns"] == pytest.approx(second["down_delay_ns"], abs=1e-6)
    assert second["down_delay_ns"] > second["up_delay_ns"]


def test_leg_edge_back_counts(tmp_path):
    # the slower edge back sets the slew when it is the faster one
    synthetic(tmp_path, up=(2e9, 8e9, 0.1, 0.0, 3e-9))
    assert figures(str(tmp_path))["up_slew_v_ns"] == pytest.approx(8.0, rel=0.01)


def test_run_counts_rejects_missing_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total iterations = 12\nAccepted timepoints = 5\n")
    with pytest.raises(MeasureError):
        run_counts(str(log))
    with pytest.raises(MeasureError):
        run_counts(str(tmp_path / "absent.log"))
    log.write_text(RUSAGE.replace("8001", "many"))
    with pytest.raises(MeasureError):
        run_counts(str(log))


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "leg_post.py")], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_leg_post_fails_on_bad_input(tmp_path):
    synthetic(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "newton_iterations = 51234" in done.stdout

    # a run that stopped before the edge back
    lines = (tmp_path / "leg.txt").read_text().splitlines()
    (tmp_path / "leg.txt").write_text("\n".join(lines[: int(1.1e-6 / STEP)]) + "\n")
    assert run_post(tmp_path).returncode != 0

    # a garbled number
    synthetic(tmp_path)
    lines = (tmp_path / "leg.txt").read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[4], "nan", 1)
    (tmp_path / "leg.txt").write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path).returncode != 0

    # no counts in the log
    synthetic(tmp_path)
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    assert run_post(tmp_path).returncode != 0
