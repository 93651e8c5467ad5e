"""Waveform measures shared by the loop and idle benches."""
import math
import sys

import numpy as np

PERIOD = 1 / 2.56e6


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path} has no header line starting with time")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 10:
        raise MeasureError(f"{path} has ragged or too few rows")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} holds nan, inf or a time that does not increase")
    names = [name.lower() for name in header]
    data = {"time": table[:, 0]}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path} has no column {column}")
        data[column] = table[:, names.index(column.lower())]
    return data


def _window(t, v, start, stop):
    """Samples within [start, stop], with the ends interpolated in."""
    # ngspice may end a run a few femtoseconds short of its stop time
    slack = 1e-12
    if start < t[0] - slack or stop > t[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def _integral(times, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def boxcar_mean(t, v, start, stop):
    times, values = _window(t, v, start, stop)
    return _integral(times, values) / (stop - start)


def triangular_mean(t, v, stop, periods=128, period=PERIOD):
    """Mean over the last `periods` periods before stop, weighted by a triangle (two boxcars of half
    the length in series), so a sigma-delta pattern cut anywhere errs by far less than a plain mean."""
    start = stop - periods * period
    times, values = _window(t, v, start, stop)
    middle = 0.5 * (start + stop)
    weights = 1 - np.abs(times - middle) / (middle - start)
    return _integral(times, weights * values) / _integral(times, weights)


def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level upwards (rising) or downwards."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def supplies_up(t, supplies, share=0.9):
    """Time at which the last of the supplies reaches `share` of its final value."""
    times = []
    for v in supplies:
        rises = crossings(t, v, share * v[-1], True)
        if v[-1] <= 0 or not len(rises):
            raise MeasureError("a supply never comes up")
        times.append(rises[0])
    return max(times)


def least_gap(t, first_drive, second_drive, threshold=0.5):
    """Least time from one device's drive falling below threshold to the other's rising above it,
    over the whole run. Where both are above threshold at once the gap is negative: minus the time
    for which they overlap, until either falls below threshold. Returns inf when no device ever
    turns on after its partner."""
    gap = math.inf
    drives = (first_drive, second_drive)
    for this, other in ((0, 1), (1, 0)):
        ons = crossings(t, drives[this], threshold, True)
        own_offs = crossings(t, drives[this], threshold, False)
        offs = crossings(t, drives[other], threshold, False)
        for on in ons:
            if np.interp(on, t, drives[other]) > threshold:
                ends = np.concatenate((own_offs[own_offs > on], offs[offs > on], [t[-1]]))
                gap = min(gap, on - ends.min())
            else:
                earlier = offs[offs <= on]
                if len(earlier):
                    gap = min(gap, on - earlier[-1])
    return gap


def states(t, outp, outn, vddh, start, count, phase, period=PERIOD):
    """Bridge state (+1, 0, -1) of each period, read at `phase` seconds into it."""
    times = start + phase + period * np.arange(count)
    if times[-1] > t[-1]:
        raise MeasureError("the run ends before the last period to be read")
    high = np.interp(times, t, vddh) / 2
    return (np.interp(times, t, outp) > high).astype(int) - (np.interp(times, t, outn) > high).astype(int)


def settle_time(t, v, final, tolerance=0.03, half=32, period=PERIOD):
    """Time of the clean step, at a period's start, that the output's smoothed settling matches.

    Means over whole periods from the start of the run pass through a triangular window (two
    boxcars of `half` periods), and the last window that is off final by more than the tolerance is
    found. A clean step is first read within tolerance once at most `tolerance` of the window's
    weight lies before it, a fixed lag after the step (24.5 periods for half = 32 and 3%), so that
    lag is taken off and a clean step reads as its own time."""
    count = int((t[-1] - t[0]) / period * (1 + 1e-9))
    if count < 2 * half:
        raise MeasureError("the run is shorter than the settling window")
    means = np.array([boxcar_mean(t, v, t[0] + k * period, t[0] + (k + 1) * period) for k in range(count)])
    weights = np.convolve(np.ones(half), np.ones(half))
    weights = weights / weights.sum()
    smooth = np.convolve(means, weights, mode="valid")
    centres = t[0] + period * (np.arange(len(smooth)) + half - 0.5)
    before = int(np.sum(np.cumsum(weights) <= tolerance))
    lag = period * (half - 0.5 - before)
    outside = np.nonzero(np.abs(smooth - final) > tolerance * abs(final))[0]
    if not len(outside):
        raise MeasureError("the output is settled from the first window on, so no settling was seen")
    if outside[-1] == len(smooth) - 1:
        raise MeasureError("the output never settles within the run")
    return centres[outside[-1] + 1] - lag


def report(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


def main(function):
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
