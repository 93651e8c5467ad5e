"""Figures of the loop bench from the waveforms that loop.sp writes."""
import os

import numpy as np

from measure import PERIOD, MeasureError, boxcar_mean, crossings, least_gap, main, read_wrdata, report, settle_time, supplies_up, triangular_mean

# The window: the last 80 periods of the run. Over the twelve 180-period runs of both parts in the
# clean-clone run of commit f5e028e, an 80-period window ending at period 132 read the mean output
# within 0.3% of the 128-period window ending at 180, and a 64-period one ending at 116 within 1.1%.
WINDOW = 80


def figures(path):
    names = ["v(outp)", "v(outn)", "vload", "i(vspeaker)", "psupply", "v(vdd)", "v(vddh)", "v(clk)", "v(xdut.strobe)",
             "v(xdut.hsa)", "v(xdut.lsa)", "v(xdut.hsb)", "v(xdut.lsb)", "v(xdut.vgp)", "v(xdut.vgn)", "v(xdut.v2p)", "v(xdut.v2n)",
             "v(xdut.vcm_ota)"]
    d = read_wrdata(path, names)
    t = d["time"]
    stop = t[-1]
    start = stop - WINDOW * PERIOD
    bridge = d["v(outp)"] - d["v(outn)"]
    vout = triangular_mean(t, bridge, stop, WINDOW)

    # the speaker resistor's own voltage and current, so the figure holds for either load
    load_power = boxcar_mean(t, d["vload"] * d["i(vspeaker)"], start, stop)
    supply_power = boxcar_mean(t, d["psupply"], start, stop)
    if supply_power <= 0:
        raise MeasureError("the supplies deliver no power")

    vdd, vddh = d["v(vdd)"], d["v(vddh)"]
    up = supplies_up(t, (vdd, vddh))
    settled = settle_time(t, bridge, vout)
    clock_edges = crossings(t, d["v(clk)"], vdd[-1] / 2, True)
    if not len(clock_edges):
        raise MeasureError("the clock never arrives")
    # The settling measure works in whole periods from the run's start, so the restart counts from
    # the start of the period in which the clock arrives. The loop's first periods can overshoot
    # the mean and place the matching step up to a period before the clock, which reads as 0.
    arrival = t[0] + PERIOD * np.floor((clock_edges[0] - t[0]) / PERIOD)
    restart = max(0.0, settled - arrival)

    gaps = [least_gap(t, vddh - d[f"v(xdut.hs{leg})"], d[f"v(xdut.ls{leg})"]) for leg in "ab"]

    strobes = crossings(t, d["v(xdut.strobe)"], vdd[-1] / 2, True)
    strobes = strobes[(strobes > start) & (strobes < stop - PERIOD)]
    edges = np.sort(np.concatenate([crossings(t, d[node], vddh[-1] / 2, rising)
                                    for node in ("v(outp)", "v(outn)") for rising in (True, False)]))
    delays = [edges[edges > s][0] - s for s in strobes if np.any((edges > s) & (edges < s + PERIOD / 2))]
    if not delays:
        raise MeasureError("no bridge edge follows a strobe within the window")

    common_1 = boxcar_mean(t, 0.5 * (d["v(xdut.vgp)"] + d["v(xdut.vgn)"]), start, stop)
    common_2 = boxcar_mean(t, 0.5 * (d["v(xdut.v2p)"] + d["v(xdut.v2n)"]), start, stop)
    reference = boxcar_mean(t, d["v(xdut.vcm_ota)"], start, stop)
    return {
        "vout_mean_v": vout,
        "efficiency_pct": 100 * load_power / supply_power,
        "load_mw": 1e3 * load_power,
        "dead_min_ns": 1e9 * min(gaps),
        "settle_us": round(1e6 * (settled - up), 4),
        "restart_settle_us": round(1e6 * restart, 4),
        "edge_delay_max_ns": 1e9 * max(delays),
        "ota1_cm_v": common_1,
        "ota2_cm_v": common_2,
        "ota1_cm_offset_mv": 1e3 * (common_1 - reference),
        "ota2_cm_offset_mv": 1e3 * (common_2 - reference),
    }


if __name__ == "__main__":
    main(lambda: report(figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.txt"))))
