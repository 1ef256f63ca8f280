import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

NS = 1e-9
WAVES = "waves.txt"
PHASES = ("ph0", "ph90", "ph180", "ph270")


class MeasurementError(Exception):
    pass


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"SIGNOFF_VDD must be a positive voltage, not {text!r}")
    return value


def load(directory, columns, optional=()):
    folder = Path(directory)
    path = folder / WAVES
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is not a directory")
    if not path.is_file():
        raise MeasurementError(f"{path} not found")

    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise MeasurementError(f"{path} has no header line")
    if header[0] != "time":
        raise MeasurementError(f"{path} starts with column {header[0]!r}, expected time")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path} repeats columns {', '.join(repeated)}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks columns {', '.join(missing)} (has {', '.join(header)})")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} does not parse as numbers: {error}") from None
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[0]} data rows")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path} has {data.shape[1]} values a row for {len(header)} column names")

    wanted = ["time"] + [name for name in columns if name != "time"]
    wanted += [name for name in optional if name in header and name not in wanted]
    waves = {name: data[:, header.index(name)] for name in wanted}
    for name, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path} column {name} holds NaN or infinite values")
    time = waves["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} time runs backwards")
    if time[-1] <= time[0]:
        raise MeasurementError(f"{path} spans no time")
    return waves


def crossings(time, values, level, edge="rise"):
    above = values >= level
    before, after = above[:-1], above[1:]
    if edge == "rise":
        index = np.nonzero(~before & after)[0]
    elif edge == "fall":
        index = np.nonzero(before & ~after)[0]
    elif edge == "both":
        index = np.nonzero(before != after)[0]
    else:
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def schmitt_edges(time, values, low, high):
    # Each edge is where the signal crosses the middle level on a passage from
    # below low to above high (or back), so ringing inside the band counts once.
    middle = 0.5 * (low + high)
    state = np.where(values >= high, 1, np.where(values <= low, -1, 0))
    settled = np.nonzero(state)[0]
    rises, falls = [], []
    if settled.size == 0:
        return np.array(rises), np.array(falls)
    flips = np.nonzero(np.diff(state[settled]) != 0)[0] + 1
    for flip in flips:
        first, last = settled[flip - 1], settled[flip]
        span = slice(first, last + 1)
        if state[last] > 0:
            rises.append(crossings(time[span], values[span], middle, "rise")[-1])
        else:
            falls.append(crossings(time[span], values[span], middle, "fall")[-1])
    return np.array(rises), np.array(falls)


def final_window(time, span):
    stop = time[-1]
    start = stop - span
    if start < time[0]:
        raise MeasurementError(
            f"record is {(stop - time[0]) / NS:.3g} ns long, shorter than the {span / NS:.3g} ns window")
    return start, stop


def inside(times, start, stop):
    times = np.asarray(times)
    return times[(times >= start) & (times <= stop)]


def require_edges(edges, count, what):
    if len(edges) < count:
        raise MeasurementError(f"{what}: {len(edges)} edges, at least {count} needed")
    return edges


def peak_to_peak(time, values, start, stop):
    first = np.searchsorted(time, start, side="left")
    last = np.searchsorted(time, stop, side="right")
    chosen = values[first:last]
    if chosen.size < 2:
        raise MeasurementError(f"fewer than two samples between {start / NS:.4g} and {stop / NS:.4g} ns")
    return float(chosen.max() - chosen.min())


def average(time, values, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"averaging window {start / NS:.4g} to {stop / NS:.4g} ns is outside the record")
    middle = (time > start) & (time < stop)
    t = np.concatenate(([start], time[middle], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[middle], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def mean_period(edges, what):
    require_edges(edges, 3, what)
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def lag_deg(reference, lagging, start, stop, what="lag of ph90 behind ph0"):
    # Each lagging edge is taken against the reference edge at or before it, in
    # units of the reference period, and the angles are averaged on the circle
    # so that a lag near 0 or 360 degrees does not average to 180.
    period = mean_period(inside(reference, start, stop), f"{what}, reference")
    edges = require_edges(inside(lagging, start, stop), 2, what)
    index = np.searchsorted(reference, edges, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError(f"{what}: an edge at {edges[index < 0][0] / NS:.4g} ns has no reference edge before it")
    delay = edges - reference[index]
    if np.any(delay >= 1.5 * period):
        raise MeasurementError(f"{what}: reference edges are missing, a delay reaches {delay.max() / period:.2f} periods")
    angle = 2 * np.pi * delay / period
    x, y = np.mean(np.cos(angle)), np.mean(np.sin(angle))
    if math.hypot(x, y) < 0.9:
        raise MeasurementError(f"{what} is not steady (spread over the window)")
    return math.degrees(math.atan2(y, x)) % 360.0


def distance_deg(angle, target):
    difference = abs(angle - target) % 360.0
    return min(difference, 360.0 - difference)


def ns_window(text, what):
    first, separator, last = text.partition(":")
    try:
        start = float(first) * NS if first.strip() else -math.inf
        stop = float(last) * NS if last.strip() else math.inf
    except ValueError:
        raise MeasurementError(f"{what} {text!r} is not START:STOP in ns") from None
    if not separator or not stop > start:
        raise MeasurementError(f"{what} {text!r} is not START:STOP in ns with START below STOP")
    return start, stop


class Report:
    def __init__(self, tool):
        self.tool = tool
        self.failures = 0

    def figure(self, name, compute):
        try:
            value = compute()
        except MeasurementError as error:
            self.fail(f"{name}: {error}")
            return None
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            value = float(value)
            if not math.isfinite(value):
                self.fail(f"{name}: result is {value}")
                return None
            print(f"{name} = {value:.6g}")
        return value

    def fail(self, message):
        print(f"{self.tool}: error: {message}", file=sys.stderr)
        self.failures += 1

    def status(self):
        return 1 if self.failures else 0



def order_faults(time, outputs, threshold, start, stop=None):
    """Rising edges out of the order ph0, ph90, ph180, ph270 from start (a rising edge of en) on: ph0 is
    due first, so a pulse of any other phase ahead of ph0's first counts too."""
    rising = [inside(crossings(time, outputs[name], threshold, "rise"), start, time[-1] if stop is None else stop)
              for name in PHASES]
    if rising[0].size == 0:
        raise MeasurementError(f"ph0 never rises after {start / NS:.4g} ns")
    times = np.concatenate(rising)
    labels = np.concatenate([np.full(edges.size, k) for k, edges in enumerate(rising)])
    labels = np.concatenate(([len(PHASES) - 1], labels[np.argsort(times, kind="stable")]))
    return int(np.count_nonzero(labels[1:] != (labels[:-1] + 1) % 4))

def run(tool, body, argv):
    report = Report(tool)
    try:
        body(report, argv)
    except MeasurementError as error:
        report.fail(str(error))
    sys.stdout.flush()
    return report.status()
