"""Figures of the idle bench: supply current and switching share, averaged over four starting states."""
import os

import numpy as np

from measure import PERIOD, boxcar_mean, main, read_wrdata, report, states

SETTLE, SEGMENT, SKIP = 60, 40, 10


def figures(path):
    d = read_wrdata(path, ["v(outp)", "v(outn)", "v(vddh)", "isupply"])
    t = d["time"]
    currents, changes = [], []
    for segment in range(4):
        start = (SETTLE + segment * SEGMENT + SKIP) * PERIOD
        stop = (SETTLE + (segment + 1) * SEGMENT) * PERIOD
        currents.append(boxcar_mean(t, d["isupply"], start, stop))
        # each period's state is read late in the period, after its bridge edge
        state = states(t, d["v(outp)"], d["v(outn)"], d["v(vddh)"], start - PERIOD, SEGMENT - SKIP + 1, 0.75 * PERIOD)
        changes.append(np.mean(state[1:] != state[:-1]))
    return {"supply_ma": 1e3 * float(np.mean(currents)), "switch_pct": 100 * float(np.mean(changes))}


if __name__ == "__main__":
    main(lambda: report(figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "idle.txt"))))
