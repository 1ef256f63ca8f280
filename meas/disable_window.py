#!/usr/bin/env python3
import argparse
import sys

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

  lead_ns              ready to the first ph0 rising edge, first start
  instants             disables that follow a rise of ready
  offset_min_ns        earliest instant against the first output edge
  offset_max_ns        latest instant
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="disable_window.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    return parser.parse_args(argv)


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
    threshold = 0.5 * waves.supply_voltage()
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    pairs = starts(time, data["en"], data["ready"], threshold)
    first_ready, first_fall = pairs[0]
    delay = lead(time, data["ph0"], threshold, first_ready, first_fall)
    offsets = np.sort([fall - ready - delay for ready, fall in pairs])

    report.figure("lead_ns", lambda: delay / NS)
    report.figure("instants", lambda: len(pairs))
    report.figure("offset_min_ns", lambda: offsets[0] / NS)
    report.figure("offset_max_ns", lambda: offsets[-1] / NS)


def main(argv=None):
    return waves.run("disable_window", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
