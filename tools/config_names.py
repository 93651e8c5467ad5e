"""Print the bench or corner names of the sign-off configuration, for the Makefile."""
import sys
import tomllib

KEYS = {"bench": ("signoff/bordrive.toml", "bench"), "corner": ("signoff/bordrive.limits.toml", "corner")}

if len(sys.argv) != 2 or sys.argv[1] not in KEYS:
    sys.exit("usage: config_names.py bench|corner")
path, key = KEYS[sys.argv[1]]
with open(path, "rb") as stream:
    print(" ".join(entry["name"] for entry in tomllib.load(stream)[key]))
