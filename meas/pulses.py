#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import PHASES, MeasurementError

COLUMNS = ("time",) + PHASES

DESCRIPTION = """\
Shortest output pulse over the whole record, read from DIR/waves.txt with the
columns time, ph0, ph90, ph180 and ph270. A pulse is the time between two
successive crossings of half of SIGNOFF_VDD, high or low, so a clock pulse cut
short by a gate that opens or shuts at the wrong moment shows here. The level
before the first crossing and after the last one is not a pulse.

  min_pulse_ps   shortest pulse of any output
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="pulses.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    return parser.parse_args(argv)


def shortest(time, values, threshold, name):
    edges = waves.crossings(time, values, threshold, "both")
    if edges.size < 3:
        raise MeasurementError(f"{name} has {edges.size} crossings, too few for a whole pulse")
    return float(np.min(np.diff(edges)))


def measure(report, argv):
    args = parse(argv)
    vdd = waves.supply_voltage()
    data = waves.load(args.directory, COLUMNS)
    widths = [shortest(data["time"], data[name], 0.5 * vdd, name) for name in PHASES]
    report.figure("min_pulse_ps", lambda: min(widths) * 1e12)


def main(argv=None):
    return waves.run("pulses", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
