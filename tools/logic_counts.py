"""Figures of the logic bench from its simulation logs: total failures and unknown outputs."""
import argparse
import re
import sys


class LogError(Exception):
    pass


def count(path, name):
    """The one 'name = N' line of a log, N a whole number."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error.strerror}")
    values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogError(f"{path}: {len(values)} lines of {name}, expected one")
    if not values[0].strip().isdigit():
        raise LogError(f"{path}: {name} is not a count: {values[0]}")
    return int(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", required=True, help="log of the search testbench")
    parser.add_argument("--reset", required=True, nargs="+", help="logs of the reset testbench")
    args = parser.parse_args(argv)
    try:
        failures = count(args.search, "failures")
        unknown = 0
        for log in args.reset:
            failures += count(log, "reset_failures")
            unknown += count(log, "unknown_outputs")
    except LogError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
