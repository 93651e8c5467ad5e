"""Mean output of the trim direction bench at codes 63 and 0."""
import os

from measure import main, read_wrdata, report, triangular_mean


def mean_mv(path):
    d = read_wrdata(path, ["v(outp)", "v(outn)"])
    return 1e3 * triangular_mean(d["time"], d["v(outp)"] - d["v(outn)"], d["time"][-1])


def figures(folder):
    top, bottom = mean_mv(os.path.join(folder, "trim63.txt")), mean_mv(os.path.join(folder, "trim0.txt"))
    return {"vout_code63_mv": top, "vout_code0_mv": bottom}


if __name__ == "__main__":
    main(lambda: report(figures(os.environ.get("SIGNOFF_DIR", "."))))
