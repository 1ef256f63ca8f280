#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import NS, PHASES, MeasurementError

COLUMNS = ("time",) + PHASES

DESCRIPTION = """\
Duty cycle and direction, read from DIR/waves.txt with the columns time, ph0,
ph90, ph180 and ph270, over the final window at the end of the record. Edges
are crossings of half of SIGNOFF_VDD.

  duty_min_pct   lowest duty cycle of the four phases, each the mean over the
                 whole cycles (rising edge to rising edge) of the window
  duty_max_pct   highest of the same
  lag90_deg      mean delay of each ph90 rising edge after the ph0 rising edge
                 before it, in degrees of the ph0 period
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="duty.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--window-ns", type=float, default=5.0, help="final window in ns (default: 5)")
    return parser.parse_args(argv)


def duty_pct(time, values, threshold, start, stop, name):
    rises = waves.inside(waves.crossings(time, values, threshold, "rise"), start, stop)
    waves.require_edges(rises, 3, f"{name} rising edges")
    falls = waves.crossings(time, values, threshold, "fall")
    high = []
    for first, last in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < last)]
        if between.size != 1:
            raise MeasurementError(
                f"{name} has {between.size} falling edges in the cycle from {first / NS:.4g} ns")
        high.append((between[0] - first) / (last - first))
    return float(np.mean(high) * 100)


def measure(report, argv):
    args = parse(argv)
    vdd = waves.supply_voltage()
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    threshold = 0.5 * vdd
    start, stop = waves.final_window(time, args.window_ns * NS)

    duties = []
    for name in PHASES:
        try:
            duties.append(duty_pct(time, data[name], threshold, start, stop, name))
        except MeasurementError as error:
            report.fail(f"duty: {error}")

    if len(duties) == len(PHASES):
        report.figure("duty_min_pct", lambda: min(duties))
        report.figure("duty_max_pct", lambda: max(duties))

    def lag90():
        rising = {name: waves.crossings(time, data[name], threshold, "rise") for name in ("ph0", "ph90")}
        return waves.lag_deg(rising["ph0"], rising["ph90"], start, stop)

    report.figure("lag90_deg", lag90)


def main(argv=None):
    return waves.run("duty", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
