#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import waves
from waves import NS, PHASES, MeasurementError

COLUMNS = ("time",) + PHASES

DESCRIPTION = """\
Period deviation under VDD ripple, read from DIR/waves.txt with the columns
time, ph0, ph90, ph180 and ph270. Edges are rising crossings of half of
SIGNOFF_VDD. The window starts at --start-ns (or RIPPLE_START_NS), or
--after-first-edge-ns after the latest of the four phases' first rising
edges, and lasts --periods periods of the --ripple-mhz ripple.

  pdev_pp_ps   largest minus smallest period from rising edge to rising edge
               inside the window, worst of the four phases
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="ripple.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--start-ns", type=float, help="window start in ns (default: RIPPLE_START_NS)")
    parser.add_argument("--ripple-mhz", type=float, default=50.0, help="ripple frequency (default: 50)")
    parser.add_argument("--periods", type=float, default=2.0, help="ripple periods in the window (default: 2)")
    parser.add_argument("--after-first-edge-ns", type=float, metavar="NS",
                        help="start the window NS after every phase has given its first rising edge")
    return parser.parse_args(argv)


def window_start(args, time, data, vdd):
    if args.after_first_edge_ns is not None:
        if args.start_ns is not None:
            raise MeasurementError("give either --start-ns or --after-first-edge-ns, not both")
        if args.after_first_edge_ns < 0:
            raise MeasurementError("--after-first-edge-ns must not be negative")
        firsts = []
        for name in PHASES:
            edges = waves.crossings(time, data[name], 0.5 * vdd, "rise")
            if edges.size == 0:
                raise MeasurementError(f"{name} never rises, so the window has no start")
            firsts.append(edges[0])
        return max(firsts) + args.after_first_edge_ns * NS
    if args.start_ns is not None:
        return args.start_ns * NS
    text = os.environ.get("RIPPLE_START_NS")
    if text is None or not text.strip():
        raise MeasurementError("no window start: give --start-ns or set RIPPLE_START_NS")
    try:
        return float(text) * NS
    except ValueError:
        raise MeasurementError(f"RIPPLE_START_NS is not a number: {text!r}") from None


def period_spread(edges, start, stop, name):
    chosen = waves.require_edges(waves.inside(edges, start, stop), 3, f"{name} rising edges in the window")
    periods = np.diff(chosen)
    return float(periods.max() - periods.min())


def measure(report, argv):
    args = parse(argv)
    if not (args.ripple_mhz > 0 and args.periods > 0):
        raise MeasurementError("--ripple-mhz and --periods must be positive")
    vdd = waves.supply_voltage()
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    start = window_start(args, time, data, vdd)
    stop = start + args.periods / (args.ripple_mhz * 1e6)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start / NS:.4g} to {stop / NS:.4g} ns is outside the record "
            f"({time[0] / NS:.4g} to {time[-1] / NS:.4g} ns)")

    def worst():
        spreads = []
        for name in PHASES:
            edges = waves.crossings(time, data[name], 0.5 * vdd, "rise")
            spreads.append(period_spread(edges, start, stop, name))
        return max(spreads) * 1e12

    report.figure("pdev_pp_ps", worst)


def main(argv=None):
    return waves.run("ripple", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
