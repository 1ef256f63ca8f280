#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import NS, MeasurementError

COLUMNS = ("time", "a", "b")

DESCRIPTION = """\
Response of the amplitude loop to a step of its target, read from DIR/waves.txt
with the columns time, a and b (both lines at one tap). The swing of a is taken
cycle by cycle, between consecutive rising zero crossings of a - b, timed at
the middle of each cycle, and averaged over the cycles within --smooth-ns of it.
  swing_before_v   mean swing over the --span-ns before the step
  swing_after_v    mean swing over the last --span-ns of the record
  overshoot_pct    largest swing beyond swing_after_v in the step's direction,
                   in percent of the step (0 when it never passes)
  settle_ns        from the step to the last cycle outside swing_after_v plus or
                   minus --band-pct of the step
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="loop_step.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--step-ns", type=float, required=True, help="time of the target step in ns")
    parser.add_argument("--span-ns", type=float, default=10.0, help="averaging span before and at the end (default: 10)")
    parser.add_argument("--band-pct", type=float, default=10.0, help="settling band in percent of the step (default: 10)")
    parser.add_argument("--smooth-ns", type=float, default=1.0,
                        help="half-width of the moving mean over cycles in ns (default: 1)")
    parser.add_argument("--min-step-pct", type=float, default=1.0,
                        help="smallest step, in percent of the swing before it, that is measured (default: 1)")
    return parser.parse_args(argv)


def cycle_swings(time, a, b):
    edges = waves.require_edges(waves.crossings(time, a - b, 0.0, "rise"), 3, "rising zero crossings of a - b")
    middles, swings = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        swings.append(waves.peak_to_peak(time, a, start, stop))
        middles.append(0.5 * (start + stop))
    return np.array(middles), np.array(swings)


def smoothed(middles, swings, half_width):
    return np.array([swings[np.abs(middles - middle) <= half_width].mean() for middle in middles])


def mean_between(middles, swings, start, stop, what):
    chosen = swings[(middles >= start) & (middles <= stop)]
    if chosen.size < 3:
        raise MeasurementError(f"{what}: {chosen.size} cycles between {start / NS:.4g} and {stop / NS:.4g} ns")
    return float(chosen.mean())


def measure(report, argv):
    args = parse(argv)
    if args.span_ns <= 0 or args.band_pct <= 0 or args.smooth_ns < 0:
        raise MeasurementError("--span-ns and --band-pct must be positive and --smooth-ns not negative")
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    step = args.step_ns * NS
    span = args.span_ns * NS
    if not time[0] + span <= step <= time[-1] - 2 * span:
        raise MeasurementError(f"step at {args.step_ns} ns leaves no {args.span_ns} ns span on each side")
    middles, swings = cycle_swings(time, data["a"], data["b"])
    swings = smoothed(middles, swings, args.smooth_ns * NS)
    before = mean_between(middles, swings, step - span, step, "before the step")
    after = mean_between(middles, swings, time[-1] - span, time[-1], "at the end")
    change = after - before
    if abs(change) < args.min_step_pct / 100 * before:
        raise MeasurementError(f"the swing moved {change:.4g} V from {before:.4g} V, under --min-step-pct")
    report.figure("swing_before_v", lambda: before)
    report.figure("swing_after_v", lambda: after)

    later = middles > step
    beyond = (swings[later] - after) * np.sign(change)
    report.figure("overshoot_pct", lambda: max(0.0, float(beyond.max())) / abs(change) * 100)

    outside = np.abs(swings[later] - after) > args.band_pct / 100 * abs(change)
    def settle():
        if not outside.any():
            return 0.0
        last = middles[later][np.nonzero(outside)[0][-1]]
        if last > time[-1] - span:
            raise MeasurementError("the swing is still outside the band in the final span")
        return (last - step) / NS
    report.figure("settle_ns", settle)


def main(argv=None):
    return waves.run("loop_step", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
