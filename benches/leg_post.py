"""Figures of the one-leg bench from the waveforms and the run counts that leg.sp writes."""
import os
import re

import numpy as np

from measure import MeasureError, crossings, least_gap, main, read_wrdata, report, supplies_up

# The node's slew is read as its largest change over any 0.1 ns, on a 10 ps grid, so a single
# short simulator step cannot set it.
SLEW_SPAN = 100e-12
SLEW_GRID = 10e-12
# each edge's measures end this long after its input edge, well before the next edge
EDGE_WINDOW = 100e-9
DRIVE_ON = 0.5

# case name, column suffix, direction of the input at the hard edge
CASES = (("up", "up", True), ("down", "down", False))

COUNTS = {"newton_iterations": "Total iterations", "accepted_points": "Accepted timepoints",
          "rejected_points": "Rejected timepoints"}


def peak_slew(t, v, start, stop):
    """Largest |dv/dt| over any SLEW_SPAN between start and stop, in V/s."""
    if stop - start < 2 * SLEW_SPAN or start < t[0] or stop > t[-1]:
        raise MeasureError(f"slew window {start:g} to {stop:g} s lies outside the run")
    grid = np.arange(start, stop, SLEW_GRID)
    values = np.interp(grid, t, v)
    steps = int(round(SLEW_SPAN / SLEW_GRID))
    return float(np.max(np.abs(values[steps:] - values[:-steps])) / SLEW_SPAN)


def first_after(times, start, what):
    later = times[(times >= start) & (times < start + EDGE_WINDOW)]
    if not len(later):
        raise MeasureError(f"no {what} within {EDGE_WINDOW * 1e9:g} ns of the input edge at {start:g} s")
    return later[0]


def oxide_stress(gate, source, drain):
    """Largest |Vgs| and |Vgd| of one device over the run, in V."""
    if not (len(gate) == len(source) == len(drain)) or not len(gate):
        raise MeasureError("gate, source and drain waveforms differ in length or are empty")
    return float(np.max(np.abs(gate - source))), float(np.max(np.abs(gate - drain)))


def case_figures(d, suffix, hard_rising, up):
    t = d["time"]
    vdd = d["v(vdd)"]
    vddh = d[f"v(vddh_{suffix})"]
    node = d[f"v(out_{suffix})"]
    hs = d[f"v(hs_{suffix})"]
    ls = d[f"v(ls_{suffix})"]
    drive = d[f"v(in_{suffix})"]

    # the hard edge and the edge back, the last two input edges of the run
    half_in = vdd[-1] / 2
    rises = crossings(t, drive, half_in, True)
    falls = crossings(t, drive, half_in, False)
    hard = rises if hard_rising else falls
    back = falls if hard_rising else rises
    if not len(hard) or not len(back[back > hard[-1]]):
        raise MeasureError(f"the {suffix} case's input lacks its hard edge or the edge back")
    edges = ((hard[-1], hard_rising), (back[back > hard[-1]][0], not hard_rising))

    half_out = vddh[-1] / 2
    slews, delays = [], []
    for edge, rising in edges:
        slews.append(peak_slew(t, node, edge, edge + EDGE_WINDOW))
        delays.append(first_after(crossings(t, node, half_out, rising), edge, "node edge") - edge)

    # dead time between the two devices' drives from the hard edge on
    inside = t >= edges[0][0] - 1e-9
    gap = least_gap(t[inside], (vddh - hs)[inside], ls[inside], DRIVE_ON)
    if not np.isfinite(gap):
        raise MeasureError(f"no device of the {suffix} case turns on after its partner")

    # the gate oxide of each device, from the supply ramp on
    pfet_vgs, pfet_vgd = oxide_stress(hs, vddh, node)
    nfet_vgs, nfet_vgd = oxide_stress(ls, np.zeros_like(ls), node)

    after = t >= up
    load = abs(float(np.interp(edges[0][0], t, d[f"i(lspeaker_{suffix})"])))
    return {
        "pfet_vgs_v": pfet_vgs,
        "pfet_vgd_v": pfet_vgd,
        "nfet_vgs_v": nfet_vgs,
        "nfet_vgd_v": nfet_vgd,
        "load_ma": 1e3 * load,
        "slew_v_ns": 1e-9 * max(slews),
        "hs_above_vddh_v": float(np.max((hs - vddh)[after])),
        "ls_below_vss_v": float(np.max(-ls[after])),
        "gate_overshoot_v": float(max(np.max((hs - vddh)[after]), np.max(-hs[after]),
                                      np.max((ls - vddh)[after]), np.max(-ls[after]))),
        "dead_ns": 1e9 * gap,
        "delay_ns": 1e9 * max(delays),
    }


def run_counts(path):
    """ngspice's rusage counts; the last printing of each wins."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    counts = {}
    for name, label in COUNTS.items():
        found = re.findall(rf"^{label}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"{path} has no line '{label} = N'")
        counts[name] = float(found[-1])
    return counts


def figures(folder):
    names = ["v(vdd)"]
    for _, suffix, _ in CASES:
        names += [f"v(vddh_{suffix})", f"v(in_{suffix})", f"v(out_{suffix})", f"v(hs_{suffix})",
                  f"v(ls_{suffix})", f"i(lspeaker_{suffix})"]
    d = read_wrdata(os.path.join(folder, "leg.txt"), names)
    up = supplies_up(d["time"], [d["v(vdd)"]] + [d[f"v(vddh_{suffix})"] for _, suffix, _ in CASES])

    values = {}
    cases = {name: case_figures(d, suffix, rising, up) for name, suffix, rising in CASES}
    for name, case in cases.items():
        for figure, value in case.items():
            values[f"{name}_{figure}"] = value

    # worst over the cases
    worst = {"pfet_vgs_v": max, "pfet_vgd_v": max, "nfet_vgs_v": max, "nfet_vgd_v": max, "slew_v_ns": max, "hs_above_vddh_v": max, "ls_below_vss_v": max, "gate_overshoot_v": max,
             "dead_ns": min, "delay_ns": max, "load_ma": min}
    for figure, pick in worst.items():
        values[figure] = pick(case[figure] for case in cases.values())
    values["gate_vgs_v"] = max(values["pfet_vgs_v"], values["nfet_vgs_v"])
    values["gate_vgd_v"] = max(values["pfet_vgd_v"], values["nfet_vgd_v"])
    values.update(run_counts(os.path.join(folder, "run.log")))
    return values


if __name__ == "__main__":
    main(lambda: report(figures(os.environ.get("SIGNOFF_DIR", "."))))
