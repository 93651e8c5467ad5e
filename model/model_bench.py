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
from analysis import AnalysisError, psrr_db, switch_share_pct, thdn_pct  # noqa: E402
from measure import PERIOD, MeasureError, boxcar_mean, crossings, read_wrdata, states, triangular_mean  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
RATE = 1 / PERIOD
# Tone periods in the THD+N record. Over 16 periods the figure moved from 0.073% to 0.102% with the
# noise seed and a 2 mV comparator offset at tt, because the quantization noise near the band edge
# comes in sparse tones; 64 periods halve that spread.
TONE_PERIODS = 64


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
    def __init__(self, folder):
        self.folder = folder
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        with open(os.path.join(ROOT, "signoff", "bordrive.toml"), "rb") as stream:
            spice = tomllib.load(stream).get("spice", {})
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
        lines += spice.get("init", [])
        with open(os.path.join(folder, ".spiceinit"), "w") as stream:
            stream.write("\n".join(lines) + "\n")
        self.options = spice.get("options", "")
        self.cpu = {}

    def cells(self, *names):
        return "".join(f".include {ROOT}/cells/{name}.spice\n" for name in names)

    def run(self, name, title, body, drawn=True, cells=()):
        text = f"{title}\n.include {self.header}\n"
        if drawn:
            text += f".include {self.netlist}\n"
        text += self.cells(*cells)
        if self.options:
            text += f".options {self.options}\n"
        text += body + "\n.end\n"
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as stream:
            stream.write(text)
        return self.simulate(name)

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

SUPPLIES = """vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
"""

BIAS = """iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
"""


def capacitor_values(spice, int1_path):
    parts = {"int1": capacitors(subcircuit(int1_path, "int1")),
             "int2": capacitors(subcircuit(os.path.join(ROOT, "cells", "int2.spice"), "int2")),
             "summer": capacitors(subcircuit(os.path.join(ROOT, "cells", "summer.spice"), "summer"))}
    sizes = sorted({size for found in parts.values() for _, _, size, _ in found if size})
    body = ""
    for index, (width, length) in enumerate(sizes):
        body += f"vc{index} c{index} 0 dc 0 ac 1\nxc{index} c{index} 0 {MIM} w={width:g} l={length:g}\n"
    body += ".control\nac lin 1 1e6 1e6\n"
    for index in range(len(sizes)):
        body += f"let c = abs(imag(vc{index}#branch))/(2*pi*1e6)\necho \"mim{index} = $&c\"\n"
    body += ".endc"
    figures, _ = spice.run("capacitors", "model bench: MIM capacitance of each size in int1, int2 and the summer", body,
                           drawn=False)
    units = {size: need(figures, "capacitors", f"mim{index}")[0] for index, size in enumerate(sizes)}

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
        "sum_total": on_node(summer, units, "cpp"),
    }
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"no capacitance found for {name}")
    return values


def ota_figures(spice, cell):
    """DC gain in p2, and the input offset in unity feedback with the inputs shifted to vcm_ota."""
    drawn = cell == "ota1"
    body = SUPPLIES + BIAS + f"""xml3 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
{"xml2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" if drawn else
 "xml1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"}
vp1 p1 0 0
vp1dh p1dh 0 0
vp2 p2 0 {{vdd}}
vp2dh p2dh 0 {{vddh}}

* open loop, inputs at vcm_ota at DC and driven in AC
xgain ginp ginn goutp goutn p1 p2 p1dh p2dh {"ib1" if drawn else "ib2"} vcm_in vdd vddh 0 {cell}
lginp ginp vcm_ota 1e9
lginn ginn vcm_ota 1e9
cinjp ginp injp 1
cinjn ginn injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180
lgcm xgain.cmc gcmset 1e9
vgcmset gcmset 0 0.6

* unity feedback, each input at its crossed output less vcm_in plus vcm_ota
xoffset oinp oinn ooutp ooutn p1 p2 p1dh p2dh {"ib1" if drawn else "ib2"} vcm_in vdd vddh 0 {cell}
boinp oinp 0 v = v(ooutn) - v(vcm_in) + v(vcm_ota)
boinn oinn 0 v = v(ooutp) - v(vcm_in) + v(vcm_ota)
locm xoffset.cmc ocmset 1e9
vocmset ocmset 0 0.6

.control
* Both CMFB nodes float in a static phase, so each is set through a huge inductor, searched
* so that its OTA's output common mode equals vcm_in.
let glo = 0.2
let ghi = 1.4
let olo = 0.2
let ohi = 1.4
repeat 28
  let gmid = (glo + ghi) / 2
  let omid = (olo + ohi) / 2
  alter vgcmset = $&gmid
  alter vocmset = $&omid
  op
  if (v(goutp) + v(goutn)) / 2 > v(vcm_in)
    let glo = gmid
  else
    let ghi = gmid
  end
  if (v(ooutp) + v(ooutn)) / 2 > v(vcm_in)
    let olo = omid
  else
    let ohi = omid
  end
  destroy
end
op
let vos = v(oinp) - v(oinn)
let ocm = (v(ooutp) + v(ooutn)) / 2 - v(vcm_in)
echo "vos = $&vos"
echo "offset_cm_error = $&ocm"
ac lin 1 10 10
let gain = abs((v(goutp) - v(goutn)) / (v(ginp) - v(ginn)))
echo "gain = $&gain"
.endc"""
    figures, _ = spice.run(f"{cell}_dc", f"model bench: {cell} DC gain in p2 and input offset", body, drawn=drawn,
                           cells=("bias",) if drawn else ("bias", cell))
    gain, vos, error = need(figures, f"{cell}_dc", "gain", "vos", "offset_cm_error")
    if abs(error) > 0.05:
        raise BenchError(f"{cell}_dc: the output common-mode search missed by {error:.3f} V")
    return gain, vos


def comparator_offsets(spice):
    """Each StrongARM's input offset from a staircase of 2 mV steps over +-80 mV, one step a period.

    Mismatch moves the threshold by up to about 50 mV (a StrongARM without preamplifier), and one
    mV is about a hundredth of a feedback step at the comparator input. The share of low decisions
    places the threshold within a step, and the loop shapes what is left."""
    steps, step = 81, 0.002
    levels = [-0.08 + step * k for k in range(steps)]
    points = " ".join(f"{(k + 4) * PERIOD + 0.5 * PERIOD:.6e} {level:.6e} {(k + 5) * PERIOD + 0.5 * PERIOD - 1e-9:.6e} {level:.6e}"
                      for k, level in enumerate(levels))
    body = SUPPLIES + BIAS + f"""xml1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vclk clks 0 pulse(0 {{vdd}} {PERIOD:.6e} 0.1n 0.1n {PERIOD / 2 - 0.1e-9:.6e} {PERIOD:.6e})
rclk clks clk 200
xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh 0 clockgen
vstair stair 0 pwl(0 {levels[0]:.6e} {points})
bpp pp 0 v = v(vcm_ota) + v(stair) / 2
bpn pn 0 v = v(vcm_ota) - v(stair) / 2
bnp np 0 v = v(vcm_ota) + v(stair) / 2
bnn nn 0 v = v(vcm_ota) - v(stair) / 2
xcmpp pp pn strobe qp qpb vdd 0 strongarm
xcmpn np nn strobe qn qnb vdd 0 strongarm
cqp qp 0 20f
cqn qn 0 20f
* reltol 3e-4: the StrongARM decides within the 0.5 ns strobe edge, and at the default 1e-3 the
* time step taken across that edge can overturn a decision at 80 mV of input (ss_hot, VDDH 4.05 V)
.options method=gear reltol=3e-4
.tran 1n {(steps + 6) * PERIOD:.6e} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata comparators.txt v(strobe) v(qp) v(qn) v(stair) v(vdd)
.endc"""
    spice.run("comparators", "model bench: StrongARM input offsets from a staircase", body, drawn=False,
              cells=("bias", "clockgen", "strongarm"))
    d = read_wrdata(os.path.join(spice.folder, "comparators.txt"), ["v(strobe)", "v(qp)", "v(qn)", "v(stair)", "v(vdd)"])
    t = d["time"]
    half = d["v(vdd)"][-1] / 2
    strobes = crossings(t, d["v(strobe)"], half, True)
    offsets = []
    for node in ("v(qp)", "v(qn)"):
        decided = {}
        for edge in strobes:
            if edge + PERIOD / 2 > t[-1]:
                break
            level = round(float(np.interp(edge - 2e-9, t, d["v(stair)"])) / step) * step
            decided.setdefault(level, []).append(np.interp(edge + PERIOD / 2, t, d[node]) > half)
        offsets.append(-threshold(decided, step, node))
    return offsets


def threshold(decided, step, name, strays=3):
    """Input at which a comparator turns from low to high, from its decisions at each level of a
    staircase: the boundary that the fewest decisions contradict. Near its threshold a comparator
    in ngspice can decide either way over a few millivolts, and now and then it makes a lone wrong
    decision far from it, so a few contradicting decisions are allowed."""
    levels = sorted(decided)
    if len(levels) < 3:
        raise BenchError(f"comparators: {name} has too few staircase levels")
    highs_below = np.cumsum([0] + [sum(decided[level]) for level in levels])
    lows_above = np.cumsum([0] + [len(decided[level]) - sum(decided[level]) for level in reversed(levels)])[::-1]
    errors = highs_below + lows_above
    best = np.flatnonzero(errors == errors.min())
    if errors.min() > strays or best[0] == 0 or best[-1] == len(levels):
        raise BenchError(f"comparators: {name} does not go from low to high over the staircase "
                         f"({int(errors.min())} decisions against its input)")
    # boundary k lies between levels[k - 1] and levels[k]
    return float(np.mean([levels[k] - step / 2 for k in best]))


def bridge_figures(spice):
    body = f"""vsupply supply 0 {{vddh}}
rsupply supply vddh 0.01
vvdd vdd 0 {{vdd}}
vhigh gate_high 0 {{vddh}}
* state +1 for the on-resistance, then both legs open for the body diodes
vhsa hsa 0 0
vlsa lsa 0 0
vhsb hsb 0 {{vddh}}
vlsb lsb 0 {{vddh}}
xlega hsa lsa outp vddh 0 bridge_leg
xlegb hsb lsb outn vddh 0 bridge_leg
* the load current at 1.5 V across the configuration's speaker
rload outp load_mid {{speaker_ohm}}
lload load_mid load_sense 20u
vsense load_sense load_end 0
iforce load_end outn {{1.5/speaker_ohm}}

* VDDH draw of the summer's threshold ladder, phases held in p1
vp1 p1 0 {{vdd}}
vp1d p1d 0 {{vdd}}
vp1dh p1dh 0 {{vddh}}
vp2 p2 0 0
vp2d p2d 0 0
vp2dh p2dh 0 0
vladder vddh ladder 0
xsum y y y y y y cpp cpn cnp cnn ref ref p1 p1d p2 p2d p1dh p2dh vdd ladder 0 summer
vy y 0 0.9
vref ref 0 0.3

.control
op
let rhs = (v(vddh) - v(outp)) / i(vsense)
let rls = v(outn) / i(vsense)
let draw = i(vladder)
let ratio = v(xsum.vtap) / v(ladder)
echo "ron_hs = $&rhs"
echo "ron_ls = $&rls"
echo "ladder_current = $&draw"
echo "vth_ratio = $&ratio"
alter vhsa dc = {{vddh}}
op
let diode = -v(outp)
echo "diode = $&diode"
.endc"""
    figures, _ = spice.run("bridge", "model bench: bridge on-resistance, body diode and the threshold ladder", body,
                           drawn=False, cells=("bridge_unit", "summer"))
    return need(figures, "bridge", "ron_hs", "ron_ls", "diode", "ladder_current", "vth_ratio")


def timing_figures(spice):
    """Strobe to the conducting device's gate crossing VDDH/2 (edge delay), and on to the other
    device's gate (dead time), leg A toggling between 0 and +1 against the load current."""
    periods = 40
    signs = " ".join(f"{(k + 0.5) * PERIOD:.6e} {0.02 if k % 2 else -0.02} {(k + 1.5) * PERIOD - 1e-9:.6e} {0.02 if k % 2 else -0.02}"
                     for k in range(periods))
    body = f"""vvdd vdd_source 0 pwl(0 0 1n 0 2u {{vdd}})
rvdd vdd_source vdd 0.01
vvddh vddh_source 0 pwl(0 0 1n 0 2u {{vddh}})
rvddh vddh_source vddh 0.01
vclk clks 0 pulse(0 {{vdd}} {4 * PERIOD:.6e} 0.1n 0.1n {PERIOD / 2 - 0.1e-9:.6e} {PERIOD:.6e})
rclk clks clk 200
xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh 0 clockgen
vsign sign 0 pwl(0 -0.02 {signs})
bpp pp 0 v = 0.3 + v(sign) / 2
bpn pn 0 v = 0.3 - v(sign) / 2
vnp np 0 0.29
vnn nn 0 0.31
xcmpp pp pn strobe qp qpb vdd 0 strongarm
xcmpn np nn strobe qn qnb vdd 0 strongarm
xdrivea qp qn clk hsa lsa outp vdd vddh 0 gatedrive
xdriveb qn qp clk hsb lsb outn vdd vddh 0 gatedrive
xlega hsa lsa outp vddh 0 bridge_leg
xlegb hsb lsb outn vddh 0 bridge_leg
xdiv outp outn fbp fbn 0 divider
lload outp speaker 20u
rload speaker outn 8
cqp qp 0 20f
cqn qn 0 20f
.options klu method=gear
.tran 1n {periods * PERIOD:.6e} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(strobe) v(hsa) v(lsa) v(vddh) v(vdd) i(lload)
.endc"""
    spice.run("timing", "model bench: strobe-to-edge delay and dead time of one leg", body, drawn=False,
              cells=("clockgen", "strongarm", "gatedrive", "bridge_unit", "divider"))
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
    body = """vstep_p step_p 0 pwl(0 0 100n 0 101n {vddh})
vstep_n step_n 0 pwl(0 0 100n 0 101n {vddh})
xdivider step_p step_n fbp fbn 0 divider
.tran 0.5n 3u 0 1n
.control
run
meas tran node find v(step_p) at=2.9u
meas tran tap find v(fbp) at=2.9u
meas tran current find i(vstep_p) at=2.9u
let ratio = tap / node
let total = -node / current
let level = 0.6321 * tap
meas tran t63 when v(fbp)=$&level rise=1
let tau = t63 - 100.5e-9
echo "ratio = $&ratio"
echo "r_total = $&total"
echo "tau = $&tau"
.endc"""
    figures, _ = spice.run("divider", "model bench: divider ratio, string resistance and tap time constant", body,
                           drawn=False, cells=("divider",))
    return need(figures, "divider", "ratio", "r_total", "tau")


def trim_figures(spice):
    body = SUPPLIES + BIAS + """xml1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* summing nodes held at vcm_ota through 100 ohm, the current read in each source
bvgp vgps 0 v = v(vcm_ota)
bvgn vgns 0 v = v(vcm_ota)
vvgp vgps hold_p 0
vvgn vgns hold_n 0
rvgp hold_p vgp 100
rvgn hold_n vgn 100
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
xdac c0 c1 c2 c3 c4 c5 vgp vgn ibdac vdd 0 trimdac
.control
* each op makes a plot of its own, so the reference values are kept as variables
op
let high = v(vdd)
let zero = vvgp#branch - vvgn#branch
set high = "$&high"
set zero = "$&zero"
echo "code0 = $zero"
foreach bit 0 1 2 3 4 5
  alter vc$bit dc = $high
  op
  let change = (vvgp#branch - vvgn#branch - $zero) / 2
  echo "bit$bit = $&change"
  alter vc$bit dc = 0
end
.endc"""
    figures, _ = spice.run("trimdac", "model bench: trim DAC code and bit currents", body, drawn=False,
                           cells=("bias", "trimdac"))
    zero = need(figures, "trimdac", "code0")[0]
    bits = need(figures, "trimdac", *[f"bit{k}" for k in range(6)])
    return bits, zero + sum(bits)


# transistor loop

# The loop deck runs 200 periods here against the loop bench's 300, and the model the same 200:
# the clock arrives at period 26, and the triangular mean over the last 128 periods of the loop
# bench's run at tt in the clean-clone CI run of commit 126bd86 moved by 0.1% between windows ending
# at 200 and at 300 periods (1.5039 V and 1.5052 V), against the 2% of model_agreement.
LOOP_TRAN = ".tran 1n {periods*period} 0 10n"
LOOP_PERIODS = 200


def loop_deck(spice):
    """benches/loop.sp with the harness inlined, the drawn cells taken from the netlist."""
    drawn = ("ota1", "int1")
    with open(os.path.join(ROOT, "benches", "harness.inc")) as stream:
        harness = stream.read()
    lines = []
    for line in harness.splitlines():
        match = re.match(r"\.include\s+\.\./cells/(\w+)\.spice", line)
        if match:
            if match.group(1) not in drawn:
                lines.append(f".include {ROOT}/cells/{match.group(1)}.spice")
        else:
            lines.append(line)
    with open(os.path.join(ROOT, "benches", "loop.sp")) as stream:
        deck = stream.read().splitlines()
    if not any(line.strip() == ".include harness.inc" for line in deck):
        raise BenchError("benches/loop.sp no longer includes harness.inc")
    text = [deck[0], f".include {spice.header}", f".include {spice.netlist}"]
    if spice.options:
        text.append(f".options {spice.options}")
    if sum(line.strip() == LOOP_TRAN for line in deck) != 1:
        raise BenchError(f"benches/loop.sp no longer holds the line '{LOOP_TRAN}'")
    for line in deck[1:]:
        if line.strip() == LOOP_TRAN:
            text.append(f".tran 1n {{{LOOP_PERIODS}*period}} 0 10n")
        elif line.strip() == ".include harness.inc":
            text += lines
        elif line.strip().lower() == ".endc":
            # the VDD draw alone, for the model's supply current
            text += ["let ivdd = -i(vvdd)", "wrdata loop_vdd.txt ivdd", line]
        else:
            text.append(line)
    with open(os.path.join(spice.folder, "loop.sp"), "w") as stream:
        stream.write("\n".join(text) + "\n")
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
    return figures, vdd_current, counts


# model runs

def speaker(spice):
    """Speaker of the whole-chip benches: the resistance from the configuration's load file, which
    the header includes, and the inductance from the harness."""
    with open(os.path.join(ROOT, "benches", "harness.inc")) as stream:
        harness = stream.read()
    inductance = re.search(r"^lspeaker\s+\S+\s+\S+\s+(\S+)", harness, re.M)
    if not inductance:
        raise BenchError("benches/harness.inc holds no lspeaker")
    body = """vload load 0 1
rload load 0 {speaker_ohm}
.control
op
let ohm = -1 / vload#branch
echo "speaker_ohm = $&ohm"
.endc"""
    figures, _ = spice.run("speaker", "model bench: the configuration's speaker resistance", body, drawn=False)
    return need(figures, "speaker", "speaker_ohm")[0], number(inductance.group(1))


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

    def run(self, name, **settings):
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
    ota1_gain, ota1_vos = ota_figures(spice, "ota1")
    ota2_gain, ota2_vos = ota_figures(spice, "ota2")
    cmp_p_vos, cmp_n_vos = comparator_offsets(spice)
    ron_hs, ron_ls, diode, ladder_current, vth_ratio = bridge_figures(spice)
    if timing:
        edge_delay, dead_time, _ = timing_figures(spice)
    div_ratio, div_r_total, tap_tau = divider_figures(spice)
    trim_bits, trim_half = trim_figures(spice)
    load_r, load_l = speaker(spice)
    parameters = dict(netlist_caps, ota1_gain=ota1_gain, ota1_vos=ota1_vos, ota2_gain=ota2_gain, ota2_vos=ota2_vos,
                      cmp_p_vos=cmp_p_vos, cmp_n_vos=cmp_n_vos, ron=ron_hs + ron_ls, ron_ls=ron_ls, diode=diode,
                      div_ratio=div_ratio, div_r_total=div_r_total, tap_tau=tap_tau, vth_ratio=vth_ratio,
                      load_r=load_r, load_l=load_l, vddh_static_current=ladder_current, trim_half=trim_half,
                      **{f"trim_bit{k}": value for k, value in enumerate(trim_bits)})
    if timing:
        parameters.update(edge_delay=edge_delay, dead_time=dead_time)
    return parameters


def main():
    folder = environment("SIGNOFF_DIR")
    vddh = float(environment("SIGNOFF_VDDH"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    spice = Spice(folder)

    parameters = block_parameters(spice)

    # transistor loop
    loop, vdd_current, counts = loop_deck(spice)
    parameters["vdd_current"] = vdd_current

    model = Model(folder, parameters)
    noise = 340e-6

    # mean output at 0.5 V DC over the loop deck's run and window
    dc = model.run("dc", vin=0.5, vddh=vddh, periods=LOOP_PERIODS)
    t, v = staircase(dc["vout"])
    model_vout = triangular_mean(t, v, t[-1], loop_post.WINDOW)
    agreement = 100 * (model_vout - loop["vout_mean_v"]) / loop["vout_mean_v"]

    # THD+N at 1 kHz and 100 mW, on the voltage across the speaker's resistance over 64 tone periods
    # after two. The circuit's own noise is on, as it would be in silicon.
    tone = 1e3
    per_tone = int(round(RATE / tone))
    load_r = parameters["load_r"]
    amplitude = math.sqrt(2 * 0.1 * load_r) / 3
    sine = model.run("sine", amplitude=amplitude, frequency=tone, vddh=vddh, noise=noise, seed=seed,
                     periods=(TONE_PERIODS + 2) * per_tone)
    speaker_voltage = load_r * sine["load"][-TONE_PERIODS * per_tone:]
    thdn = thdn_pct(speaker_voltage, RATE, tone)
    load_mw = 1e3 * float(np.mean(speaker_voltage ** 2)) / load_r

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
        "model_cpu_s": model.cpu,
    }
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
