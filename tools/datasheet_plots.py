"""Datasheet curves from the model at one corner, with the transistor efficiency points.

python3 tools/datasheet_plots.py MODEL_RUN_FOLDER EFFICIENCY_CSV OUT_FOLDER

MODEL_RUN_FOLDER is a model bench run (make sim BENCH=model CORNER=tt), whose model_params.txt
holds the block figures of that corner."""
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.getcwd(), "model"))
sys.path.insert(0, os.path.join(os.getcwd(), "benches"))

from analysis import blackman_harris, thdn_pct  # noqa: E402
from model_bench import RATE, TONE_PERIODS, BenchError, Model  # noqa: E402

NOISE = 340e-6
VDD = 1.8
VDDH = 3.3


def read_parameters(path):
    parameters = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise BenchError(f"{path} line {number} is not a name and a number")
            parameters[words[0]] = float(words[1])
    if "load_r" not in parameters or "vdd_current" not in parameters:
        raise BenchError(f"{path} is not a model bench's parameter file")
    return parameters


def read_efficiency(path):
    with open(path) as stream:
        rows = [line for line in stream if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise BenchError(f"{path} holds no points")
    return [(float(row["load_mw"]), float(row["efficiency_pct"])) for row in table]


def model_efficiency(model, parameters, inputs):
    """Load power and efficiency of the model at DC inputs, over the last 128 of 300 periods."""
    points = []
    for vin in inputs:
        run = model.run(f"dc_{vin:g}", vin=vin, vddh=VDDH, periods=300)
        load = parameters["load_r"] * float(np.mean(run["load"][-128:] ** 2))
        supply = VDD * parameters["vdd_current"] + VDDH * (float(np.mean(run["supply"][-128:])) - parameters["vdd_current"])
        points.append((1e3 * load, 100 * load / supply))
    return points


def model_thdn(model, parameters, powers):
    """THD+N of a 1 kHz tone at each load power, as the model bench takes it."""
    per_tone = int(round(RATE / 1e3))
    points, record = [], None
    for power in powers:
        amplitude = math.sqrt(2 * power * parameters["load_r"]) / 3
        run = model.run(f"sine_{1e3 * power:g}mw", amplitude=amplitude, frequency=1e3, vddh=VDDH, noise=NOISE, seed=1,
                        periods=(TONE_PERIODS + 2) * per_tone)
        voltage = parameters["load_r"] * run["load"][-TONE_PERIODS * per_tone:]
        points.append((1e3 * float(np.mean(voltage ** 2)) / parameters["load_r"], thdn_pct(voltage, RATE, 1e3)))
        if abs(power - 0.1) < 1e-9:
            record = voltage
    return points, record


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, efficiency_csv, out = sys.argv[1:]
    parameters = read_parameters(os.path.join(folder, "model_params.txt"))
    work = os.path.abspath(os.path.join("build", "datasheet"))
    os.makedirs(work, exist_ok=True)
    model = Model(work, parameters)

    transistors = read_efficiency(efficiency_csv)
    curve = model_efficiency(model, parameters, [0.03, 0.05, 0.1, 0.15, 0.2, 0.3, 0.35, 0.4, 0.5, 0.55])
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.plot(*zip(*curve), "-", label="model")
    axes.plot(*zip(*transistors), "o", label="transistors, extracted first integrator")
    axes.set_xscale("log")
    axes.set_xlabel("load power (mW)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(50, 100)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "efficiency.png"), dpi=110)

    points, record = model_thdn(model, parameters, [0.001, 0.003, 0.01, 0.03, 0.1, 0.2, 0.25])
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.loglog(*zip(*points), "o-")
    axes.axhline(0.1, color="grey", linewidth=0.5)
    axes.set_xlabel("load power (mW)")
    axes.set_ylabel("THD+N, 20 Hz to 20 kHz (%)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "thdn.png"), dpi=110)

    window = blackman_harris(len(record))
    spectrum = np.abs(np.fft.rfft(record * window)) / (np.sum(window) / 2)
    frequencies = np.arange(len(spectrum)) * RATE / len(record)
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.semilogx(frequencies[1:], 20 * np.log10(np.maximum(spectrum[1:], 1e-9)), linewidth=0.5)
    axes.axvline(20e3, color="grey", linewidth=0.5)
    axes.set_xlim(100, RATE / 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("speaker voltage (dBV peak)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectrum.png"), dpi=110)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
