import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "model")

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is missing")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "model.vvp")
    sources = sorted(os.path.join(MODEL, name) for name in os.listdir(MODEL) if name.endswith(".sv"))
    subprocess.run(["iverilog", "-g2012", "-o", path, *sources, os.path.join(MODEL, "tb", "loop_tb.sv")], check=True)
    return path


def run(binary, folder, parameters="", **settings):
    out = os.path.join(folder, "out.txt")
    arguments = ["vvp", "-n", binary, f"+out={out}", *[f"+{key}={value}" for key, value in settings.items()]]
    if parameters:
        path = os.path.join(folder, "parameters.txt")
        with open(path, "w") as stream:
            stream.write(parameters)
        arguments.append(f"+model_params={path}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    return result, out


def mean_output(binary, folder, parameters="", **settings):
    result, out = run(binary, folder, parameters, periods=600, **settings)
    assert result.returncode == 0 and "FATAL" not in result.stdout
    # triangular weights, as the loop bench's window, so where the window falls hardly matters
    weights = np.convolve(np.ones(256), np.ones(256))
    return float(np.sum(weights * np.loadtxt(out, skiprows=1)[-len(weights):, 1]) / np.sum(weights))


def test_gain_of_three(binary, tmp_path):
    assert mean_output(binary, str(tmp_path), vin=0.5) == pytest.approx(1.5, rel=0.02)
    assert mean_output(binary, str(tmp_path), vin=-0.25) == pytest.approx(-0.75, rel=0.02)


def test_gain_does_not_follow_vddh(binary, tmp_path):
    low = mean_output(binary, str(tmp_path), vin=0.5, vddh=2.7)
    high = mean_output(binary, str(tmp_path), vin=0.5, vddh=3.6)
    assert abs(high - low) < 0.01


def test_ota1_offset_is_referred_to_the_output_by_seven(binary, tmp_path):
    base = mean_output(binary, str(tmp_path), vin=0.3)
    shifted = mean_output(binary, str(tmp_path), "ota1_vos 2e-3\n", vin=0.3)
    assert shifted - base == pytest.approx(7 * 2e-3, rel=0.15)


def test_trim_code_moves_the_output_its_own_way(binary, tmp_path):
    parameters = "trim_bit5 40e-9\n"
    base = mean_output(binary, str(tmp_path), parameters, vin=0.3)
    top = mean_output(binary, str(tmp_path), parameters + "trim_half 80e-9\n", vin=0.3)
    # 80 nA less the default half unit, over 390.6 ns, on k Cfb = 0.25 x 2.09 pF
    assert top - base == pytest.approx((80e-9 - 1.4e-9) * 390.625e-9 / (0.25 * 2.09e-12), rel=0.1)


def test_unknown_or_garbled_parameter_stops_the_run(binary, tmp_path):
    for text in ("no_such_figure 1\n", "ron fast\n"):
        result, _ = run(binary, str(tmp_path), text, periods=10)
        assert result.returncode != 0 and "FATAL" in result.stdout + result.stderr
    result, _ = run(binary, str(tmp_path), periods=10, model_params=os.path.join(str(tmp_path), "missing.txt"))
    assert result.returncode != 0
