"""Mean output of the trim direction bench at its trim code."""
import os

from loop_post import WINDOW
from measure import main, read_wrdata, report, triangular_mean


def figures(path):
    d = read_wrdata(path, ["v(outp)", "v(outn)"])
    return {"vout_mv": 1e3 * triangular_mean(d["time"], d["v(outp)"] - d["v(outn)"], d["time"][-1], WINDOW)}


if __name__ == "__main__":
    main(lambda: report(figures(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim.txt"))))
