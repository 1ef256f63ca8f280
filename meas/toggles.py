#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import NS, PHASES, MeasurementError

COLUMNS = ("time",) + PHASES

DESCRIPTION = """\
Output toggles while the outputs must stay still, and the direction after
each enable, read from DIR/waves.txt with the columns time, ph0, ph90, ph180,
ph270 and, as needed, en and quiet. Levels are crossings of half of
SIGNOFF_VDD.

The quiet windows are the union of:
  a column quiet, used whenever waves.txt has one: 1 where the outputs must
      be still, else 0 (each run of ones is widened by one sample either side)
  --quiet START:STOP in ns, repeatable; an empty end runs to the edge of the
      record (--quiet :100 or --quiet 250:)
  --quiet-en-low SETTLE_NS: every span where en is low, from SETTLE_NS after
      en falls (from the start of the record if en starts low) to the next
      rising edge of en
At least one must be given.

Unless --no-lag is given, en is required and every rising edge of en starts
an enabled span that ends at the next falling edge of en or at the end of the
record. The direction of each span is measured over its last --window-ns.

  toggles              crossings by any output inside the quiet windows
  lag90_enableN_deg    mean delay of each ph90 rising edge after the ph0 rising
                       edge before it, in degrees of the ph0 period, span N
  lag90_deg            the span whose lag is farthest from 90 degrees
  order_faults         with --order, rising edges out of the order ph0, ph90,
                       ph180, ph270 from the first rising edge of en to the
                       end of the record, ph0 due first, over every disable
                       and re-enable
  latency_ns           with --latency-span, the longest time from a falling
                       edge of en to the last output crossing before en rises
                       again, over every span where en stays low at least
                       LATENCY_SPAN_NS

Examples:
  powerup:   toggles.py DIR --quiet-en-low 0
  reenable:  toggles.py DIR --quiet-en-low 4.5 --latency-span 10 --order
  powerup_enable_tied:  toggles.py DIR --order (with a column quiet)
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="toggles.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--quiet", action="append", default=[], metavar="START:STOP",
                        help="a quiet window in ns (repeatable)")
    parser.add_argument("--quiet-en-low", type=float, metavar="SETTLE_NS",
                        help="quiet while en is low, from SETTLE_NS after each falling edge")
    parser.add_argument("--latency-span", type=float, metavar="LATENCY_SPAN_NS",
                        help="measure the disable latency over low spans of en at least this long")
    parser.add_argument("--no-lag", action="store_true", help="count toggles only")
    parser.add_argument("--order", action="store_true",
                        help="count phase order faults from the first rising edge of en to the end")
    parser.add_argument("--window-ns", type=float, default=5.0,
                        help="end of each enabled span that sets its lag, in ns (default: 5)")
    return parser.parse_args(argv)


def column_windows(time, quiet):
    rounded = np.round(quiet)
    if np.any(np.abs(quiet - rounded) > 1e-6) or np.any((rounded != 0) & (rounded != 1)):
        raise MeasurementError("column quiet must hold only 0 and 1")
    flag = np.concatenate(([0], rounded.astype(int), [0]))
    starts = np.nonzero(np.diff(flag) == 1)[0]
    stops = np.nonzero(np.diff(flag) == -1)[0] - 1
    last = time.size - 1
    return [(time[max(first - 1, 0)], time[min(final + 1, last)]) for first, final in zip(starts, stops)]


def enable_low_windows(time, enable, threshold, settle):
    if settle < 0:
        raise MeasurementError("--quiet-en-low must not be negative")
    rises = waves.crossings(time, enable, threshold, "rise")
    falls = waves.crossings(time, enable, threshold, "fall")
    windows = []
    if enable[0] < threshold:
        windows.append((time[0], rises[0] if rises.size else time[-1]))
    for fall in falls:
        later = rises[rises > fall]
        windows.append((fall + settle, later[0] if later.size else time[-1]))
    return [(start, stop) for start, stop in windows if stop > start]


def count_toggles(time, outputs, threshold, windows):
    total = 0
    for name in PHASES:
        edges = waves.crossings(time, outputs[name], threshold, "both")
        hit = np.zeros(edges.size, dtype=bool)
        for start, stop in windows:
            hit |= (edges >= start) & (edges <= stop)
        total += int(np.count_nonzero(hit))
    return total


def disable_latency(time, enable, outputs, threshold, span):
    if span <= 0:
        raise MeasurementError("--latency-span must be positive")
    rises = waves.crossings(time, enable, threshold, "rise")
    falls = waves.crossings(time, enable, threshold, "fall")
    edges = np.concatenate([waves.crossings(time, outputs[name], threshold, "both") for name in PHASES])
    latencies = []
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if later.size else time[-1]
        if end - fall < span:
            continue
        inside = edges[(edges > fall) & (edges < end)]
        if inside.size == 0:
            raise MeasurementError(f"no output edge follows the fall of en at {fall / NS:.4g} ns, "
                                   "so the outputs were already still and no disable latency can be read")
        latencies.append(float(inside.max() - fall))
    if not latencies:
        raise MeasurementError(f"en is never low for {span / NS:.3g} ns, so no disable latency can be read")
    return max(latencies)


def enable_rises(time, enable, threshold):
    rises = waves.crossings(time, enable, threshold, "rise")
    if rises.size == 0:
        raise MeasurementError("en never rises")
    return rises


def enabled_spans(time, enable, threshold, window):
    rises = enable_rises(time, enable, threshold)
    falls = waves.crossings(time, enable, threshold, "fall")
    spans = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else time[-1]
        if end - window <= rise:
            raise MeasurementError(
                f"the enabled span from {rise / NS:.4g} ns lasts {(end - rise) / NS:.3g} ns, "
                f"not longer than the {window / NS:.3g} ns window")
        spans.append((end - window, end))
    return spans


def measure(report, argv):
    args = parse(argv)
    vdd = waves.supply_voltage()
    threshold = 0.5 * vdd
    need_enable = (args.quiet_en_low is not None or args.latency_span is not None or args.order
                   or not args.no_lag)
    data = waves.load(args.directory, COLUMNS + (("en",) if need_enable else ()), optional=("quiet",))
    time = data["time"]

    def toggles():
        windows = [waves.ns_window(text, "--quiet") for text in args.quiet]
        if "quiet" in data:
            windows += column_windows(time, data["quiet"])
        if args.quiet_en_low is not None:
            windows += enable_low_windows(time, data["en"], threshold, args.quiet_en_low * NS)
        if not args.quiet and "quiet" not in data and args.quiet_en_low is None:
            raise MeasurementError("no quiet window: give --quiet, --quiet-en-low or a column quiet")
        windows = [(max(start, time[0]), min(stop, time[-1])) for start, stop in windows]
        windows = [(start, stop) for start, stop in windows if stop > start]
        if not windows:
            raise MeasurementError("no quiet window lies inside the record")
        return count_toggles(time, data, threshold, windows)

    report.figure("toggles", toggles)
    if args.latency_span is not None:
        report.figure("latency_ns", lambda: disable_latency(time, data["en"], data, threshold,
                                                            args.latency_span * NS) / NS)
    if args.order:
        report.figure("order_faults", lambda: waves.order_faults(time, data, threshold,
                                                                 float(enable_rises(time, data["en"], threshold)[0])))
    if args.no_lag:
        return

    spans = enabled_spans(time, data["en"], threshold, args.window_ns * NS)
    rising = {name: waves.crossings(time, data[name], threshold, "rise") for name in ("ph0", "ph90")}
    lags = []
    for number, (start, stop) in enumerate(spans, start=1):
        lags.append(report.figure(f"lag90_enable{number}_deg",
                                  lambda: waves.lag_deg(rising["ph0"], rising["ph90"], start, stop)))
    if any(lag is None for lag in lags):
        report.fail("lag90_deg: the lag of an enabled span could not be measured")
        return
    report.figure("lag90_deg", lambda: max(lags, key=lambda lag: waves.distance_deg(lag, 90.0)))


def main(argv=None):
    return waves.run("toggles", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
