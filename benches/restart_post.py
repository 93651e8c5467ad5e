"""Settling of the loop after its clock arrives, from the waveforms that restart.sp writes."""
import os

from measure import PERIOD, MeasureError, crossings, main, read_wrdata, report, settle_time, triangular_mean

# The run is too short for the loop bench's 128-period window, so the output is averaged over 40.
HALF = 20


def figures(path, half=HALF):
    d = read_wrdata(path, ["v(outp)", "v(outn)", "v(clk)"])
    t = d["time"]
    clock = d["v(clk)"]
    edges = crossings(t, clock, 0.5 * clock.max(), True)
    if not len(edges) or clock.max() <= 0:
        raise MeasureError("the clock never arrives")
    arrive = edges[0]
    stop = arrive + PERIOD * int((t[-1] - arrive) / PERIOD)
    bridge = d["v(outp)"] - d["v(outn)"]
    final = triangular_mean(t, bridge, t[-1], 2 * half)
    if abs(final) < 1e-3:
        raise MeasureError("the output has no mean to settle to")
    settled = settle_time(t, bridge, final, arrive, stop, half=half)
    return {"restart_vout_v": final, "restart_settle_us": 1e6 * (settled - arrive)}


if __name__ == "__main__":
    main(lambda: report(figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "restart.txt"))))
