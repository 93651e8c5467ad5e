"""Run a bench deck from a command bench, at the corner and sample that signoff gives it."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SpiceError(Exception):
    pass


def environment():
    """Header, netlist and run folder of this corner and sample."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set: run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
    return header, netlist, folder


def subcircuits(text):
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def deck(bench, header, netlist, params=None):
    """The bench's text with the corner's header and the drawn cells in place of its own copies.

    The header's parameters are repeated at the end, because ngspice keeps the last definition
    and a bench sets its own typical supplies."""
    bench = pathlib.Path(bench)
    header_text = pathlib.Path(header).read_text()
    drawn = subcircuits(pathlib.Path(netlist).read_text())
    lines = bench.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{bench} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if match:
            path = (bench.parent / match.group(1)).resolve()
            if not path.is_file():
                raise SpiceError(f"{bench}: included file {path} is missing")
            if path.parent == ROOT / "cells" and subcircuits(path.read_text()) & drawn:
                continue
            out.append(f".include {path}")
        elif re.match(r"^\s*\.end\s*$", line, re.IGNORECASE):
            break
        else:
            out.append(line)
    out += [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    out += [f".param {name}={value}" for name, value in (params or {}).items()]
    out.append(".end")
    return "\n".join(out) + "\n"


def figures(log):
    """Every 'name = number' line of an ngspice log; an error line voids the run."""
    values = {}
    for line in log.splitlines():
        if ERROR.match(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(bench, name, params=None, expect=()):
    """Run one bench deck in a folder of its own under the run folder and return its figures."""
    header, netlist, folder = environment()
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    path = work / "run.sp"
    path.write_text(deck(ROOT / bench, header, netlist, params))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {bench}, see {work / 'run.log'}")
    values = figures(log)
    missing = [figure for figure in expect if figure not in values]
    if missing:
        raise SpiceError(f"{bench} printed no {', '.join(missing)}, see {work / 'run.log'}")
    return values
