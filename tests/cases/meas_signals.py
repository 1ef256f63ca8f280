import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "meas"))

NS = 1e-9
PS = 1e-12
EDGE = 20 * PS
VDD = 1.8
PHASES = ("ph0", "ph90", "ph180", "ph270")


def grid(stop, step, *breakpoints):
    points = [np.arange(0.0, stop, step), [stop]] + [np.ravel(points) for points in breakpoints]
    time = np.unique(np.concatenate(points))
    return time[(time >= 0) & (time <= stop)]


def corners(rises, falls, edge=EDGE):
    centres = np.concatenate([np.ravel(rises), np.ravel(falls)])
    return np.concatenate([centres - edge / 2, centres + edge / 2])


def square(time, rises, falls, high=VDD, edge=EDGE):
    # Linear edges centred on the given times, so a crossing of high / 2 lands
    # exactly on each edge time when the corners are on the time grid.
    rises, falls = np.sort(np.ravel(rises)), np.sort(np.ravel(falls))
    points = [(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, high) for t in rises]
    points += [(t - edge / 2, high) for t in falls] + [(t + edge / 2, 0.0) for t in falls]
    if not points:
        return np.zeros_like(time)
    points.sort()
    start_high = falls.size and (not rises.size or falls[0] < rises[0])
    initial = high if start_high else 0.0
    at = np.array([time[0] - 1.0] + [t for t, _ in points])
    level = np.array([initial] + [v for _, v in points])
    return np.interp(time, at, level)


def clock(first, period, stop, duty=0.5):
    rises = np.arange(first, stop, period)
    falls = rises + duty * period
    return rises, falls[falls < stop]


def four_phases(first, period, stop, lags=(0, 90, 180, 270), duties=(0.5, 0.5, 0.5, 0.5)):
    waves = {}
    for name, lag, duty in zip(PHASES, lags, duties):
        waves[name] = clock(first + lag / 360 * period, period, stop, duty)
    return waves


def phase_from_edges(time, edges):
    return np.interp(time, edges, 2 * np.pi * np.arange(len(edges)))


def write_waves(directory, columns):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(directory / "waves.txt", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, data, fmt=" %.8e", delimiter=" ", newline=" \n")
    return directory


def figures(text):
    result = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, f"unparsed line {line!r}"
        assert name not in result, f"figure {name} printed twice"
        result[name] = float(value)
    return result


def run(module, argv, capsys):
    status = module.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err
