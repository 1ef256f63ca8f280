#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

import waves
from waves import NS, MeasurementError

COLUMNS = ("time", "en", "ready", "ph0")

DESCRIPTION = """\
Where each fall of en lands against the first output edge of its start, read
from DIR/waves.txt with the columns time, en, ready and ph0, at half of
SIGNOFF_VDD. Every rising edge of en is a start and the fall of en after it
its disable. The first start must see ph0 rise after ready and before en
falls, and that delay, the lead, places the first output edge of every later
start, whose ph0 may never rise: each instant is the fall of en less the rise
of ready before it, less the lead.

DIR/plan.txt, written by the deck, gives the plan: a line 'step SECONDS',
then a line 'place N' for each start in order, N a whole number. Each start's
instant must lie its place times the step from the others', all alike within
--tolerance-ps, which holds the run to its plan however far the en inverter
moves every instant together; a start count that differs from the plan's, or
a missing or garbled plan, fails the run.

  lead_ns              ready to the first ph0 rising edge, first start
  instants             disables that follow a rise of ready
  offset_min_ns        earliest instant against the first output edge
  offset_max_ns        latest instant
  placement_spread_ps  spread of each instant less its place times the step
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="disable_window.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt and plan.txt")
    parser.add_argument("--tolerance-ps", type=float, default=20.0,
                        help="widest spread allowed against the plan, in ps (default: 20)")
    return parser.parse_args(argv)


def read_plan(directory):
    path = Path(directory) / "plan.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "step":
        raise MeasurementError(f"{path}: the first line must be 'step SECONDS'")
    try:
        step = float(lines[0][1])
    except ValueError:
        raise MeasurementError(f"{path}: step {lines[0][1]!r} is not a number") from None
    if not math.isfinite(step) or step <= 0:
        raise MeasurementError(f"{path}: step must be positive, not {lines[0][1]!r}")
    places = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 2 or words[0] != "place":
            raise MeasurementError(f"{path}:{number}: not 'place N'")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: place {words[1]!r} is not a number") from None
        if not math.isfinite(value) or value != round(value):
            raise MeasurementError(f"{path}:{number}: place {words[1]!r} is not a whole number")
        places.append(int(round(value)))
    if not places:
        raise MeasurementError(f"{path}: no place given")
    return step, places


def starts(time, enable, ready, threshold):
    rises = waves.crossings(time, enable, threshold, "rise")
    falls = waves.crossings(time, enable, threshold, "fall")
    ready_rises = waves.crossings(time, ready, threshold, "rise")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasurementError(f"en rises at {rise / NS:.4g} ns and never falls again")
        fall = later[0]
        inside = ready_rises[(ready_rises > rise) & (ready_rises < fall)]
        if inside.size != 1:
            raise MeasurementError(f"ready rises {inside.size} times between en rising at {rise / NS:.4g} ns "
                                   f"and falling at {fall / NS:.4g} ns, once expected")
        pairs.append((inside[0], fall))
    if len(pairs) < 2:
        raise MeasurementError(f"{len(pairs)} starts in the record, at least two needed")
    return pairs


def lead(time, phase, threshold, ready, fall):
    edges = waves.crossings(time, phase, threshold, "rise")
    edges = edges[(edges > ready) & (edges < fall)]
    if edges.size == 0:
        raise MeasurementError("ph0 does not rise between ready and the fall of en in the first start")
    return float(edges[0] - ready)


def measure(report, argv):
    args = parse(argv)
    if not args.tolerance_ps > 0:
        raise MeasurementError("--tolerance-ps must be positive")
    threshold = 0.5 * waves.supply_voltage()
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    pairs = starts(time, data["en"], data["ready"], threshold)
    first_ready, first_fall = pairs[0]
    delay = lead(time, data["ph0"], threshold, first_ready, first_fall)
    step, places = read_plan(args.directory)
    if len(places) != len(pairs):
        raise MeasurementError(f"the plan has {len(places)} starts and the record {len(pairs)}")
    instants = np.array([fall - ready - delay for ready, fall in pairs])
    residual = instants - step * np.array(places)
    spread = float(residual.max() - residual.min())
    offsets = np.sort(instants)

    report.figure("lead_ns", lambda: delay / NS)
    report.figure("instants", lambda: len(pairs))
    report.figure("offset_min_ns", lambda: offsets[0] / NS)
    report.figure("offset_max_ns", lambda: offsets[-1] / NS)
    report.figure("placement_spread_ps", lambda: spread * 1e12)
    if spread > args.tolerance_ps * 1e-12:
        report.fail(f"the instants lie {spread * 1e12:.3g} ps apart from their plan, more than "
                    f"{args.tolerance_ps:g} ps")


def main(argv=None):
    return waves.run("disable_window", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
