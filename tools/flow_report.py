"""Figures of the trim logic's flow: routing violations and the worst slack at each corner."""
import argparse
import math
import re
import sys

TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations",
               "antenna_violations")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def route_violations(text, path):
    """Violations left by the detailed router: its last 'Number of violations' line."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise ReportError(f"{path}: no violation count from the detailed router")
    if not counts[-1].isdigit():
        raise ReportError(f"{path}: unreadable violation count '{counts[-1]}'")
    return int(counts[-1])


def timing_figures(text, path):
    """The name = value lines of flow/timing.tcl, each exactly once and finite."""
    figures = {}
    for key in TIMING_KEYS:
        values = re.findall(rf"^{key} = (.*)$", text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{path}: {len(values)} lines of {key}, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"{path}: unreadable {key} '{values[0]}'")
        if not math.isfinite(value) or abs(value) >= 1e10:
            raise ReportError(f"{path}: {key} is {values[0]}, so no path was timed")
        if key.endswith("violations") and (value < 0 or value != int(value)):
            raise ReportError(f"{path}: {key} is not a count: {values[0]}")
        figures[key] = value
    return figures


def summary(route_log, slow_log, fast_log):
    route = route_violations(read(route_log), route_log)
    slow = timing_figures(read(slow_log), slow_log)
    fast = timing_figures(read(fast_log), fast_log)

    # The antenna check does not depend on the corner, so it is counted once.
    violations = route + int(slow["antenna_violations"])
    for corner in (slow, fast):
        violations += int(corner["max_slew_violations"]) + int(corner["max_capacitance_violations"])
    return {
        "violations": violations,
        "route_violations": route,
        "slack_slow_ns": min(slow["setup_slack_ns"], slow["hold_slack_ns"]),
        "slack_fast_ns": min(fast["setup_slack_ns"], fast["hold_slack_ns"]),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="log of the detailed routing step")
    parser.add_argument("--slow", required=True, help="flow/timing.tcl log at the slow corner")
    parser.add_argument("--fast", required=True, help="flow/timing.tcl log at the fast corner")
    args = parser.parse_args(argv)
    try:
        figures = summary(args.route, args.slow, args.fast)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
