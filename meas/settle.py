#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import MeasurementError

DESCRIPTION = """\
Rail settling after power-up, read from DIR/waves.txt with the columns time,
railc and railr. The final value of each rail is its mean over --final-ns
before --end-ns (default: the end of the record). A rail has settled from the
last time it lay outside --band-pct of that value.

  settle_us           the later of the two rails' settling times, from time zero
  settle_nominal_us   the same against each rail's nominal value, given by
                      --nominal-railc and --nominal-railr, when both are given
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="settle.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--end-ns", type=float, help="end of the settled span in ns (default: record end)")
    parser.add_argument("--final-ns", type=float, default=100.0, help="span averaged for the final value (default: 100)")
    parser.add_argument("--band-pct", type=float, default=1.0, help="settling band in percent (default: 1)")
    parser.add_argument("--nominal-railc", type=float, metavar="V", help="nominal compensator rail in V")
    parser.add_argument("--nominal-railr", type=float, metavar="V", help="nominal receiver rail in V")
    return parser.parse_args(argv)


def settle_time(time, values, end, span, band, final=None):
    if end - span <= time[0]:
        raise MeasurementError("the record is shorter than the span for the final value")
    if final is None:
        final = waves.average(time, values, end - span, end)
    if final <= 0:
        raise MeasurementError(f"final rail value {final:.4g} V is not positive")
    keep = time <= end
    outside = np.abs(values[keep] - final) > band * final
    if not outside.any():
        raise MeasurementError("the rail never lies outside the band, so no power-up is in the record")
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= keep.sum():
        raise MeasurementError("the rail has not settled by the end of the span")
    return time[keep][last + 1]


def measure(report, argv):
    args = parse(argv)
    data = waves.load(args.directory, ("time", "railc", "railr"))
    time = data["time"]
    end = time[-1] if args.end_ns is None else args.end_ns * waves.NS
    if end > time[-1]:
        raise MeasurementError(f"--end-ns {args.end_ns} lies past the record")
    times = [settle_time(time, data[name], end, args.final_ns * waves.NS, args.band_pct / 100)
             for name in ("railc", "railr")]
    report.figure("settle_us", lambda: max(times) * 1e6)

    nominal = {"railc": args.nominal_railc, "railr": args.nominal_railr}
    given = [name for name, value in nominal.items() if value is not None]
    if given and len(given) < 2:
        raise MeasurementError("give both --nominal-railc and --nominal-railr, or neither")
    if given:
        def against_nominal():
            return max(settle_time(time, data[name], end, args.final_ns * waves.NS, args.band_pct / 100,
                                   final=nominal[name]) for name in nominal) * 1e6
        report.figure("settle_nominal_us", against_nominal)


def main(argv=None):
    return waves.run("settle", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
