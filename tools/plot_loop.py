"""Draw the datasheet's loop plot from a loop bench run: python3 tools/plot_loop.py RUN_FOLDER OUT.png"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, "benches")
from measure import PERIOD, boxcar_mean, read_wrdata, triangular_mean  # noqa: E402


def main(folder, out):
    d = read_wrdata(f"{folder}/loop.txt", ["v(outp)", "v(outn)", "i(vspeaker)"])
    t = d["time"]
    bridge = d["v(outp)"] - d["v(outn)"]
    count = int(t[-1] / PERIOD)
    centres = (np.arange(count) + 0.5) * PERIOD
    means = [boxcar_mean(t, bridge, k * PERIOD, (k + 1) * PERIOD) for k in range(count)]
    half = 64
    smooth = [triangular_mean(t, bridge, (k + 2 * half) * PERIOD, 2 * half) for k in range(count - 2 * half)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(centres * 1e6, means, ".", markersize=2, label="mean of each period")
    top.plot((np.arange(len(smooth)) + half) * PERIOD * 1e6, smooth, label="128-period triangular mean")
    top.axhline(1.5, color="grey", linewidth=0.5)
    top.set_ylabel("bridge voltage (V)")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(t * 1e6, 1e3 * d["i(vspeaker)"], linewidth=0.5)
    bottom.set_ylabel("load current (mA)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("bordrive loop bench, 0.5 V DC input, schematic")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
