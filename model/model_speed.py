"""CPU time of the model and of the transistor loop over the loop deck's 300 periods at tt."""
import glob
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
PERIODS = 300
SIMULATED_MS = PERIODS / 2.56e6 * 1e3
REPEATS = 20


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def model_cpu(folder):
    binary = os.path.join(folder, "model.vvp")
    sources = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources, os.path.join(ROOT, "model", "tb", "loop_tb.sv")],
                   check=True)
    # one run is shorter than the clock's resolution, so the mean of several is taken
    before = children_cpu()
    for _ in range(REPEATS):
        subprocess.run(["vvp", "-n", binary, "+vin=0.5", f"+periods={PERIODS}", f"+out={folder}/speed.txt"], check=True,
                       capture_output=True)
    return (children_cpu() - before) / REPEATS


def loop_cpu(folder):
    # VDDH at the corner's own value, so the bench runs one deck and not the vout_vddh pair
    subprocess.run(["signoff", "sim", "signoff/bordrive.toml", "loop", "--corner", "tt", "--at", "vddh=3.3", "--out",
                    folder], check=True)
    for path in sorted(glob.glob(os.path.join(folder, "spec", "loop", "tt*", "run.log"))):
        with open(path) as stream:
            match = re.search(r"^\s*Transient analysis time\s*=\s*(\S+)", stream.read(), re.M)
        if match:
            return float(match.group(1))
    sys.exit(f"no transient analysis time in the loop deck's log under {folder}")


def main():
    folder = os.path.join(ROOT, "build", "speed")
    os.makedirs(folder, exist_ok=True)
    model = model_cpu(folder)
    loop = loop_cpu(os.path.join(folder, "loop"))
    print(f"model_cpu_s_per_ms = {model / SIMULATED_MS:.4g}")
    print(f"loop_cpu_s_per_ms = {loop / SIMULATED_MS:.4g}")
    print(f"ratio = {loop / model:.4g}")


if __name__ == "__main__":
    main()
