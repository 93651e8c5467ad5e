"""Trim bench: this sample's block decks, then the trim search on the model, offset before and after."""
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench  # noqa: E402
from model_bench import BenchError, Spice, environment  # noqa: E402

# input-referred noise a period, as the idle deck and the model bench use it
NOISE = 340e-6
FIGURES = ("offset_before_mv", "offset_after_mv", "code", "saturated")


def search(folder, parameters, vddh, seed):
    """Compile the model with the trim logic and run one search; the figures its bench prints."""
    path = os.path.join(folder, "trim_params.txt")
    with open(path, "w") as stream:
        for name, value in parameters.items():
            stream.write(f"{name} {value:.9e}\n")
    sources = sorted(os.path.join(ROOT, "model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                     if name.endswith(".sv"))
    binary = os.path.join(folder, "trim.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources, os.path.join(ROOT, "rtl", "trim_search.sv"),
                             os.path.join(ROOT, "model", "tb", "trim_tb.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={path}", f"+vddh={vddh}", f"+noise={NOISE}",
                             f"+seed={seed}"], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "trim.log"), "w") as stream:
        stream.write(output)
    if result.returncode != 0 or "FATAL" in output.upper():
        raise BenchError(f"the trim search on the model failed (see {folder}/trim.log)")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"the trim search printed no {', '.join(missing)} (see {folder}/trim.log)")
    return figures


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vddh = float(environment("SIGNOFF_VDDH"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        spice = Spice(folder)
        # Edge delay and dead time set where in the period the bridge switches, which the offset
        # with the input shorted does not depend on, so the 40-period timing deck is left out.
        parameters = model_bench.block_parameters(spice, timing=False)
        # The trim runs with the input shorted, where the VDD draw plays no part.
        parameters["vdd_current"] = 0.0
        figures = search(folder, parameters, vddh, seed)
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"trim bench: {error}")
    figures.update({
        "ota1_vos_uv": 1e6 * parameters["ota1_vos"],
        "cmp_p_vos_mv": 1e3 * parameters["cmp_p_vos"],
        "cmp_n_vos_mv": 1e3 * parameters["cmp_n_vos"],
        "blocks_cpu_s": sum(spice.cpu.values()),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
