"""Command bench of the model: block decks and the transistor loop at one corner, then the model."""
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import idle_post  # noqa: E402
import loop_post  # noqa: E402
from analysis import (AnalysisError, amplitude_for_power, load_power, power_average_pct, psrr_db,  # noqa: E402
                      switch_share_pct, thdn_pct)
from measure import PERIOD, MeasureError, boxcar_mean, crossings, read_wrdata, triangular_mean  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
RATE = 1 / PERIOD
# Tone periods in the THD+N record. Over 16 periods the figure moved from 0.073% to 0.102% with the
# noise seed and a 2 mV comparator offset at tt, because the quantization noise near the band edge
# comes in sparse tones; 64 periods halve that spread.
TONE_PERIODS = 64
# Records of TONE_PERIODS, each with its own noise seed. One record of 64 periods still moves by
# about a tenth with its seed at VDDH 3.6 V, so the figure is the power average of eight.
THD_RECORDS = 8
# Tone periods of each record that sizes the tone for 100 mW in the speaker's resistance
SIZING_PERIODS = 8
TONE_POWER = 0.1


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# ngspice runs

class Spice:
    def __init__(self, folder, header=None):
        self.folder = folder
        self.header = header or environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        with open(os.path.join(ROOT, "signoff", "bordrive.toml"), "rb") as stream:
            spice = tomllib.load(stream).get("spice", {})
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
        lines += spice.get("init", [])
        with open(os.path.join(folder, ".spiceinit"), "w") as stream:
            stream.write("\n".join(lines) + "\n")
        self.options = spice.get("options", "")
        with open(self.netlist) as stream:
            self.drawn = set(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", stream.read(), re.M | re.I))
        self.cpu = {}

    def body(self, path, titled=True):
        """A deck's lines after its title, with the cells from the netlist where it holds them and
        every other include resolved, .inc files inlined."""
        folder = os.path.dirname(path)
        with open(path) as stream:
            lines = stream.read().splitlines()
        text = []
        for line in lines[1:] if titled else lines:
            match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.I)
            if not match:
                text.append(line)
                continue
            target = os.path.normpath(os.path.join(folder, match.group(1)))
            cell = re.fullmatch(r".*/cells/(\w+)\.spice", target)
            if cell and cell.group(1).lower() in self.drawn:
                continue
            if target.endswith(".inc"):
                text += self.body(target, titled=False)
            else:
                text.append(f".include {target}")
        return text

    def prepare(self, source, name, extra=()):
        """Write the deck source into the run folder as name.sp, behind the corner's header and
        netlist, with `extra` control lines before its .endc."""
        with open(source) as stream:
            title = stream.readline().rstrip("\n")
        text = [title, f".include {self.header}", f".include {self.netlist}"]
        if self.options:
            text.append(f".options {self.options}")
        for line in self.body(source):
            if line.strip().lower() == ".endc":
                text += list(extra)
            text.append(line)
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as stream:
            stream.write("\n".join(text) + "\n")

    def run(self, name):
        """Run benches/model_NAME.sp and return the figures it prints."""
        self.prepare(os.path.join(ROOT, "benches", f"model_{name}.sp"), name)
        figures, _ = self.simulate(name)
        return figures

    def simulate(self, name):
        log = os.path.join(self.folder, f"{name}.log")
        before = os.times()
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=stream,
                                    stderr=subprocess.STDOUT)
        after = os.times()
        self.cpu[name] = after.children_user + after.children_system - before.children_user - before.children_system
        with open(log) as stream:
            output = stream.read()
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped with code {result.returncode} on {name}.sp (see {log})")
        for fault in ("Error:", "error:", "ERROR", "simulation(s) aborted", "Timestep too small"):
            if fault in output:
                raise BenchError(f"{name}.sp: ngspice reports '{fault.strip()}' (see {log})")
        figures = {}
        for key, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", output, re.M):
            try:
                figures[key.lower()] = float(value)
            except ValueError:
                pass
        return figures, output


def need(figures, deck, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# capacitors of a subcircuit, MIM units valued by the kit at this corner

def subcircuit(path, name):
    with open(path) as stream:
        text = stream.read()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{path} holds no subcircuit {name}")
    return match.group(0).splitlines()


def capacitors(lines):
    """(node, node, geometry or None, farads) for every MIM device and plain capacitor."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and MIM in words:
            size = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append((words[1], words[2], (number(size["w"]), number(size["l"])), None))
        elif words[0][0] in "cC" and len(words) >= 4:
            found.append((words[1], words[2], None, number(words[3])))
    return found


def between(parts, units, first, second):
    total = 0.0
    for a, b, size, value in parts:
        if {a, b} == {first, second}:
            total += units[size] if size else value
    return total


def on_node(parts, units, node):
    return sum(units[size] if size else value for a, b, size, value in parts if node in (a, b) and a != b)


# block decks

def unit_name(size):
    width, length = size
    return f"mim_{width:g}x{length:g}".replace(".", "p")


def capacitor_values(spice, int1_path):
    parts = {"int1": capacitors(subcircuit(int1_path, "int1")),
             "int2": capacitors(subcircuit(os.path.join(ROOT, "cells", "int2.spice"), "int2")),
             "summer": capacitors(subcircuit(os.path.join(ROOT, "cells", "summer.spice"), "summer"))}
    sizes = sorted({size for found in parts.values() for _, _, size, _ in found if size})
    figures = spice.run("capacitors")
    missing = [unit_name(size) for size in sizes if unit_name(size) not in figures]
    if missing:
        raise BenchError(f"benches/model_capacitors.sp has no unit {', '.join(missing)}")
    units = {size: need(figures, "capacitors", unit_name(size))[0] for size in sizes}

    first, second, summer = parts["int1"], parts["int2"], parts["summer"]
    values = {
        "cin": between(first, units, "lin_p", "rin_p"),
        "cfb": between(first, units, "lfb_p", "rfb_p"),
        "cfb_plate": on_node(first, units, "lfb_p") - between(first, units, "lfb_p", "lfb_n"),
        "cint1": between(first, units, "vgp", "outn"),
        "c_node1": between(first, units, "vgp", "vss") + 2 * between(first, units, "vgp", "vgn"),
        "cs2": between(second, units, "ls_p", "rs_p"),
        "cint2": between(second, units, "vgp", "outn"),
        "sum_a1": between(summer, units, "la1p", "cpp"),
        "sum_a2": between(summer, units, "la2p", "cpp"),
        "sum_x": between(summer, units, "lxp", "cpp"),
        "sum_th": between(summer, units, "tha", "cpp"),
        "sum_tap": between(summer, units, "lfn", "cpp"),
        "sum_total": on_node(summer, units, "cpp"),
    }
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"no capacitance found for {name}")
    return values


def ota_figures(spice):
    """(gain, offset) of ota1 and of ota2."""
    figures = spice.run("ota_dc")
    ota1_gain, ota1_vos, ota1_error, ota2_gain, ota2_vos, ota2_error = need(
        figures, "ota_dc", "ota1_gain", "ota1_vos", "ota1_cm_error", "ota2_gain", "ota2_vos", "ota2_cm_error")
    for cell, error in (("ota1", ota1_error), ("ota2", ota2_error)):
        if abs(error) > 0.05:
            raise BenchError(f"ota_dc: {cell}'s output common mode is {error:.3f} V off vcm_in")
    return (ota1_gain, ota1_vos), (ota2_gain, ota2_vos)


def comparator_offsets(spice):
    """Each StrongARM's input offset from its decisions on a ramp of 2 mV a strobe over +-80 mV.

    Mismatch moves the threshold by up to about 50 mV (a StrongARM without preamplifier), and one
    mV is about a hundredth of a feedback step at the comparator input. The share of low decisions
    places the threshold within a step, and the loop shapes what is left."""
    figures = spice.run("comparators")
    return decisions_offsets(figures)


def decisions_offsets(figures):
    """Offsets of comparators P and N from the deck's level_K, qp_K and qn_K lines."""
    count = 0
    while f"level_{count}" in figures:
        count += 1
    if count < 3:
        raise BenchError("comparators printed too few levels")
    levels = need(figures, "comparators", *[f"level_{k}" for k in range(count)])
    if np.any(np.diff(levels) <= 0):
        raise BenchError("comparators: the input levels do not rise")
    supply = need(figures, "comparators", "supply")[0]
    offsets = []
    for side in ("qp", "qn"):
        outputs = need(figures, "comparators", *[f"{side}_{k}" for k in range(count)])
        # a latch output between the rails is no decision
        if any(0.1 * supply < value < 0.9 * supply for value in outputs):
            raise BenchError(f"comparators: {side} reads between the rails")
        offsets.append(-threshold({level: [value > supply / 2] for level, value in zip(levels, outputs)},
                                  f"comparator {side}"))
    return offsets


def threshold(decided, name, strays=3):
    """Input at which a comparator turns from low to high, from its decisions at each level of a
    staircase or ramp: the boundary that the fewest decisions contradict. Near its threshold a
    comparator in ngspice can decide either way over a few millivolts, and now and then it makes a
    lone wrong decision far from it, so a few contradicting decisions are allowed."""
    levels = sorted(decided)
    if len(levels) < 3:
        raise BenchError(f"comparators: {name} has too few levels")
    highs_below = np.cumsum([0] + [sum(decided[level]) for level in levels])
    lows_above = np.cumsum([0] + [len(decided[level]) - sum(decided[level]) for level in reversed(levels)])[::-1]
    errors = highs_below + lows_above
    best = np.flatnonzero(errors == errors.min())
    if errors.min() > strays or best[0] == 0 or best[-1] == len(levels):
        raise BenchError(f"comparators: {name} does not go from low to high over the levels "
                         f"({int(errors.min())} decisions against its input)")
    # boundary k lies between levels[k - 1] and levels[k]
    return float(np.mean([(levels[k - 1] + levels[k]) / 2 for k in best]))


def bridge_figures(spice):
    figures = spice.run("bridge")
    return need(figures, "bridge", "ron_hs", "ron_ls", "diode", "ladder_current", "vth_ratio", "speaker_ohm")


def timing_figures(spice):
    """Strobe to the conducting device's gate crossing VDDH/2 (edge delay), and on to the other
    device's gate (dead time), leg A toggling between 0 and +1 against the load current."""
    spice.run("timing")
    names = ["v(strobe)", "v(hsa)", "v(lsa)", "v(vddh)", "v(vdd)", "i(lload)"]
    d = read_wrdata(os.path.join(spice.folder, "timing.txt"), names)
    t, vddh = d["time"], d["v(vddh)"]
    high_side = vddh - d["v(hsa)"]
    low_side = d["v(lsa)"]
    level = vddh[-1] / 2
    strobes = crossings(t, d["v(strobe)"], d["v(vdd)"][-1] / 2, True)
    strobes = strobes[strobes > t[-1] - 12 * PERIOD]
    delays, gaps = [], []
    for strobe in strobes[:-1]:
        window = (strobe, strobe + PERIOD / 2)
        for off, on in ((low_side, high_side), (high_side, low_side)):
            falls = crossings(t, off, level, False)
            rises = crossings(t, on, level, True)
            falls = falls[(falls > window[0]) & (falls < window[1])]
            rises = rises[(rises > window[0]) & (rises < window[1])]
            if len(falls) and len(rises):
                delays.append(falls[0] - strobe)
                gaps.append(rises[0] - falls[0])
    if len(delays) < 8 or min(gaps) <= 0:
        raise BenchError("timing: leg A does not toggle cleanly every period")
    current = boxcar_mean(t, d["i(lload)"], t[-1] - 10 * PERIOD, t[-1])
    return float(np.mean(delays)), float(np.mean(gaps)), current


def divider_figures(spice):
    return need(spice.run("divider"), "divider", "ratio", "r_total", "tau")


def trim_figures(spice):
    figures = spice.run("trimdac")
    zero = need(figures, "trimdac", "code0")[0]
    bits = need(figures, "trimdac", *[f"bit{k}" for k in range(6)])
    return bits, zero + sum(bits)


# transistor loop

def loop_periods(path):
    """The period count that loop.sp runs, from its .param line and its .tran line."""
    with open(path) as stream:
        deck = stream.read()
    if len(re.findall(r"^\.tran\s+\S+\s+\{periods\*period\}", deck, re.M)) != 1:
        raise BenchError(f"{path} does not run one .tran of {{periods*period}}")
    found = re.findall(r"^\.param\b.*?\bperiods\s*=\s*(\d+)\s*(?:$|\s)", deck, re.M)
    if len(found) != 1:
        raise BenchError(f"{path} sets periods on {len(found)} .param lines, not one")
    return int(found[0])


def loop_deck(spice):
    """benches/loop.sp as it stands, behind the corner's header, the drawn cells from the netlist."""
    source = os.path.join(ROOT, "benches", "loop.sp")
    periods = loop_periods(source)
    # the VDD draw alone, for the model's supply current
    spice.prepare(source, "loop", extra=("let ivdd = -i(vvdd)", "wrdata loop_vdd.txt ivdd"))
    _, output = spice.simulate("loop")
    counts = {}
    for key, label in (("totiter", "Total iterations"), ("accept", "Accepted timepoints"),
                       ("rejected", "Rejected timepoints"), ("trantime", "Transient analysis time")):
        match = re.search(rf"^\s*{label}\s*=\s*(\S+)", output, re.M)
        if not match:
            raise BenchError(f"the loop deck's log holds no '{label}'")
        counts[key] = float(match.group(1))
    figures = loop_post.figures(os.path.join(spice.folder, "loop.txt"))
    d = read_wrdata(os.path.join(spice.folder, "loop_vdd.txt"), ["ivdd"])
    stop = d["time"][-1]
    vdd_current = boxcar_mean(d["time"], d["ivdd"], stop - loop_post.WINDOW * PERIOD, stop)
    return figures, vdd_current, counts, periods


# model runs

def inductance():
    """Speaker inductance of the whole-chip benches, from the harness."""
    with open(os.path.join(ROOT, "benches", "harness.inc")) as stream:
        harness = stream.read()
    value = re.search(r"^lspeaker\s+\S+\s+\S+\s+(\S+)", harness, re.M)
    if not value:
        raise BenchError("benches/harness.inc holds no lspeaker")
    return number(value.group(1))


class Model:
    def __init__(self, folder, parameters):
        self.folder = folder
        self.parameters = os.path.join(folder, "model_params.txt")
        with open(self.parameters, "w") as stream:
            for name, value in parameters.items():
                stream.write(f"{name} {value:.9e}\n")
        self.binary = os.path.join(folder, "model.vvp")
        sources = sorted(os.path.join(ROOT, "model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                         if name.endswith(".sv"))
        result = subprocess.run(["iverilog", "-g2012", "-o", self.binary, *sources,
                                 os.path.join(ROOT, "model", "tb", "loop_tb.sv")], capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed:\n{result.stderr}")
        self.cpu = 0.0

    def run(self, name, keep=True, **settings):
        """One run of the model's testbench. Without keep, its table is deleted once read."""
        path = os.path.join(self.folder, f"model_{name}.txt")
        arguments = [f"+{key}={value}" for key, value in settings.items()]
        before = os.times()
        result = subprocess.run(["vvp", "-n", self.binary, f"+model_params={self.parameters}", f"+out={path}",
                                 *arguments], capture_output=True, text=True, cwd=self.folder)
        after = os.times()
        self.cpu += after.children_user + after.children_system - before.children_user - before.children_system
        with open(os.path.join(self.folder, f"model_{name}.log"), "w") as stream:
            stream.write(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise BenchError(f"the model's {name} run failed (see model_{name}.log)")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        expected = settings.get("periods", 300) + 1
        if table.shape != (expected, 7) or not np.all(np.isfinite(table)):
            raise BenchError(f"the model's {name} run wrote {table.shape[0]} lines, not {expected}")
        if not keep:
            os.remove(path)
        # line k holds the means of period k - 1 and the state decided for period k
        return {"vout": table[1:, 1], "supply": table[1:, 2], "state": table[:-1, 3].astype(int), "load": table[1:, 6]}


def staircase(values, first=0):
    """A waveform that holds each period's value over that period, for the transistor measures."""
    count = len(values)
    starts = (first + np.arange(count)) * PERIOD
    t = np.empty(2 * count)
    v = np.empty(2 * count)
    t[0::2] = starts
    t[1::2] = starts + PERIOD * (1 - 1e-9)
    v[0::2] = values
    v[1::2] = values
    return t, v


def idle_window(run, vddh):
    """The idle deck's figures, read from the model's run as idle_post reads the transistor's."""
    t, supply = staircase(run["supply"])
    _, state = staircase(run["state"].astype(float))
    path = os.path.join(os.environ["SIGNOFF_DIR"], "model_idle.txt")
    with open(path, "w") as stream:
        stream.write("time v(outp) v(outn) v(vddh) isupply\n")
        for time_point, current, level in zip(t, supply, state):
            stream.write(f"{time_point:.12e} {vddh * (level > 0):.6e} {vddh * (level < 0):.6e} {vddh:.6e} {current:.9e}\n")
    return idle_post.figures(path)


def block_parameters(spice, timing=True):
    """The model's figures from this corner's block decks. Without the timing deck, edge delay and
    dead time stay at the model's design values."""
    netlist_caps = capacitor_values(spice, spice.netlist)
    (ota1_gain, ota1_vos), (ota2_gain, ota2_vos) = ota_figures(spice)
    cmp_p_vos, cmp_n_vos = comparator_offsets(spice)
    ron_hs, ron_ls, diode, ladder_current, vth_ratio, load_r = bridge_figures(spice)
    if timing:
        edge_delay, dead_time, _ = timing_figures(spice)
    div_ratio, div_r_total, tap_tau = divider_figures(spice)
    trim_bits, trim_half = trim_figures(spice)
    load_l = inductance()
    parameters = dict(netlist_caps, ota1_gain=ota1_gain, ota1_vos=ota1_vos, ota2_gain=ota2_gain, ota2_vos=ota2_vos,
                      cmp_p_vos=cmp_p_vos, cmp_n_vos=cmp_n_vos, ron=ron_hs + ron_ls, ron_ls=ron_ls, diode=diode,
                      div_ratio=div_ratio, div_r_total=div_r_total, tap_tau=tap_tau, vth_ratio=vth_ratio,
                      load_r=load_r, load_l=load_l, vddh_static_current=ladder_current, trim_half=trim_half,
                      **{f"trim_bit{k}": value for k, value in enumerate(trim_bits)})
    if timing:
        parameters.update(edge_delay=edge_delay, dead_time=dead_time)
    return parameters


def header_at_vddh(spice, vddh, folder):
    """A copy of the corner's header with VDDH at another level, for the bridge and timing decks."""
    with open(spice.header) as stream:
        text = stream.read()
    text, count = re.subn(r"^\.param\s+vddh\s*=\s*\S+\s*$", f".param vddh={vddh:g}", text, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"{spice.header} sets vddh on {count} .param lines, not one")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def at_vddh(spice, parameters, vddh, folder):
    """The model's parameters with the bridge's resistance, body diode, threshold ladder draw, edge
    delay and dead time read again with VDDH at another level, which changes the gate drive."""
    other = Spice(folder, header_at_vddh(spice, vddh, folder))
    ron_hs, ron_ls, diode, ladder_current, vth_ratio, _ = bridge_figures(other)
    edge_delay, dead_time, _ = timing_figures(other)
    spice.cpu.update({f"{name}_vddh": cpu for name, cpu in other.cpu.items()})
    return dict(parameters, ron=ron_hs + ron_ls, ron_ls=ron_ls, diode=diode, vddh_static_current=ladder_current,
                vth_ratio=vth_ratio, edge_delay=edge_delay, dead_time=dead_time)


def thdn_records(model, load_r, vddh, noise, seed, label):
    """THD+N at 1 kHz with 100 mW in the speaker's resistance: (power average, worst record, mean
    load power in mW) over THD_RECORDS records of TONE_PERIODS after two. The tone is first sized
    by two short records, each scaling it by the power it gave, because the loop's gain at the
    corner is not exactly 3. The circuit's own noise is on, as it would be in silicon."""
    tone = 1e3
    per_tone = int(round(RATE / tone))
    amplitude = math.sqrt(2 * TONE_POWER * load_r) / 3
    for step in range(2):
        sizing = model.run(f"{label}_size{step}", amplitude=amplitude, frequency=tone, vddh=vddh, noise=noise,
                           seed=1000 * seed + 100 + step, periods=(SIZING_PERIODS + 2) * per_tone, keep=False)
        power = load_power(load_r * sizing["load"][-SIZING_PERIODS * per_tone:], load_r)
        amplitude = amplitude_for_power(amplitude, power, TONE_POWER)
    figures, powers = [], []
    for record in range(THD_RECORDS):
        sine = model.run(f"{label}_{record}", amplitude=amplitude, frequency=tone, vddh=vddh, noise=noise,
                         seed=1000 * seed + record, periods=(TONE_PERIODS + 2) * per_tone, keep=False)
        speaker_voltage = load_r * sine["load"][-TONE_PERIODS * per_tone:]
        figures.append(thdn_pct(speaker_voltage, RATE, tone))
        powers.append(load_power(speaker_voltage, load_r))
    mean_power = float(np.mean(powers))
    if abs(mean_power / TONE_POWER - 1) > 0.01:
        raise BenchError(f"{label}: the sized tone gave {1e3 * mean_power:.2f} mW in the load, not 100 mW within 1%")
    return power_average_pct(figures), max(figures), 1e3 * mean_power


def main():
    options = sys.argv[1:]
    top_vddh = None
    if options:
        if len(options) != 2 or options[0] != "--top-vddh":
            raise BenchError("usage: model_bench.py [--top-vddh VOLTS]")
        top_vddh = float(options[1])
    folder = environment("SIGNOFF_DIR")
    vddh = float(environment("SIGNOFF_VDDH"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    spice = Spice(folder)

    parameters = block_parameters(spice)

    # transistor loop
    loop, vdd_current, counts, periods = loop_deck(spice)
    parameters["vdd_current"] = vdd_current

    model = Model(folder, parameters)
    noise = 340e-6

    # mean output at 0.5 V DC over the loop deck's run and window
    dc = model.run("dc", vin=0.5, vddh=vddh, periods=periods)
    t, v = staircase(dc["vout"])
    model_vout = triangular_mean(t, v, t[-1], loop_post.WINDOW)
    agreement = 100 * (model_vout - loop["vout_mean_v"]) / loop["vout_mean_v"]

    # THD+N at 1 kHz and 100 mW, on the voltage across the speaker's resistance
    load_r = parameters["load_r"]
    thdn, thdn_worst, load_mw = thdn_records(model, load_r, vddh, noise, seed, "sine")

    # the same at the top of the VDDH range, where the quantizer's step is largest
    if top_vddh is not None:
        if top_vddh < vddh:
            raise BenchError(f"the top VDDH {top_vddh} V lies below the corner's {vddh} V")
        if top_vddh == vddh:
            top = (thdn, thdn_worst, load_mw)
        else:
            top_model = Model(os.path.join(folder, "vddh_top"),
                              at_vddh(spice, parameters, top_vddh, os.path.join(folder, "vddh_top")))
            top = thdn_records(top_model, load_r, top_vddh, noise, seed, "sine")
            model.cpu += top_model.cpu

    # PSRR: 100 mV peak at 217 Hz on VDDH, zero input with the circuit's own noise, five ripple
    # periods after 2,000 clock periods. The noise sets a floor near 90 dB at tt.
    ripple = 0.1
    psrr_run = model.run("psrr", ripple=ripple, ripple_frequency=217, vddh=vddh, noise=noise, seed=seed, periods=61000)
    psrr = psrr_db(psrr_run["vout"][2000:], RATE, 217, ripple)

    # idle: the long run, and the idle deck's four starts
    long = model.run("idle_long", vddh=vddh, noise=noise, seed=seed, periods=4100)
    long_supply = 1e3 * float(np.mean(long["supply"][100:]))
    long_switch = switch_share_pct(long["state"][100:])
    short_count = idle_post.SETTLE + 4 * idle_post.SEGMENT
    short = model.run("idle_short", vddh=vddh, noise=noise, seed=seed, periods=short_count, kick=vddh / 12,
                      settle=idle_post.SETTLE, segment=idle_post.SEGMENT)
    window = idle_window(short, vddh)

    figures = {
        "thdn_pct": thdn,
        "thdn_worst_record_pct": thdn_worst,
        "load_mw": load_mw,
        "psrr_db": psrr,
        "agreement_pct": abs(agreement),
        "agreement_signed_pct": agreement,
        "vout_model_v": model_vout,
        "vout_loop_v": loop["vout_mean_v"],
        "idle_supply_ma": long_supply,
        "idle_switch_pct": long_switch,
        "idle_window_supply_ma": window["supply_ma"],
        "idle_window_switch_pct": window["switch_pct"],
        "idle_supply_difference_ma": abs(window["supply_ma"] - long_supply),
        "idle_switch_difference_pct": abs(window["switch_pct"] - long_switch),
        "ota1_gain_db": 20 * math.log10(parameters["ota1_gain"]),
        "ota2_gain_db": 20 * math.log10(parameters["ota2_gain"]),
        "ota1_vos_uv": 1e6 * parameters["ota1_vos"],
        "cmp_p_vos_mv": 1e3 * parameters["cmp_p_vos"],
        "cmp_n_vos_mv": 1e3 * parameters["cmp_n_vos"],
        "ron_ohm": parameters["ron"],
        "edge_delay_ns": 1e9 * parameters["edge_delay"],
        "dead_time_ns": 1e9 * parameters["dead_time"],
        "tap_tau_ns": 1e9 * parameters["tap_tau"],
        "cfb_pf": 1e12 * parameters["cfb"],
        "loop_newton_iterations": counts["totiter"],
        "loop_accepted_points": counts["accept"],
        "loop_rejected_points": counts["rejected"],
        "loop_cpu_s": spice.cpu["loop"],
        "blocks_cpu_s": sum(cpu for name, cpu in spice.cpu.items() if name != "loop"),
        "model_cpu_s": model.cpu,
    }
    if top_vddh is not None:
        figures.update(thdn_top_pct=top[0], thdn_top_worst_record_pct=top[1], load_top_mw=top[2])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, AnalysisError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
