#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import NS, MeasurementError

COLUMNS = ("time", "vdd", "a0", "b0")

DESCRIPTION = """\
Frequency shift across VDD steps, read from DIR/waves.txt with the columns
time, vdd, a0 and b0. A step is a passage of vdd from below 25% to above 75%
of the way between --low and --high, or back, and is timed where vdd crosses
the middle. The frequency after each step is taken over --cycles rising zero
crossings of a0 - b0 from --delay-ns after the step, and must end before the
next step. If the record holds that many cycles before the first step, the
last of them give the frequency before it.

  freq_before_ghz           before the first step, when measured
  freq_stepN_rise_ghz       after step N, an upward step (fall for downward)
  shift_pct                 largest change between consecutive frequencies,
                            in percent of their mean
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="vdd_step.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--low", type=float, default=1.71, help="lower VDD level in V (default: 1.71)")
    parser.add_argument("--high", type=float, default=1.89, help="upper VDD level in V (default: 1.89)")
    parser.add_argument("--delay-ns", type=float, default=50.0, help="from each step to the first cycle (default: 50)")
    parser.add_argument("--cycles", type=int, default=20, help="cycles a frequency (default: 20)")
    return parser.parse_args(argv)


def find_steps(time, vdd, low, high):
    if not high > low:
        raise MeasurementError(f"--high {high} must be above --low {low}")
    span = high - low
    rises, falls = waves.schmitt_edges(time, vdd, low + 0.25 * span, low + 0.75 * span)
    steps = sorted([(float(t), "rise") for t in rises] + [(float(t), "fall") for t in falls])
    if not steps:
        raise MeasurementError(f"vdd never steps between {low} and {high} V")
    return steps


def frequency(edges, cycles):
    return cycles / (edges[cycles] - edges[0])


def shift_pct(frequencies):
    if len(frequencies) < 2:
        raise MeasurementError("fewer than two frequencies to compare")
    values = np.asarray(frequencies)
    change = np.abs(np.diff(values)) / (0.5 * (values[1:] + values[:-1]))
    return float(change.max() * 100)


def measure(report, argv):
    args = parse(argv)
    if args.cycles < 1:
        raise MeasurementError("--cycles must be at least 1")
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    steps = find_steps(time, data["vdd"], args.low, args.high)
    edges = waves.crossings(time, data["a0"] - data["b0"], 0.0, "rise")

    frequencies = []
    before = edges[edges < steps[0][0]]
    if before.size >= args.cycles + 1:
        value = report.figure("freq_before_ghz", lambda: frequency(before[-args.cycles - 1:], args.cycles) / 1e9)
        frequencies.append(value)

    for number, (moment, direction) in enumerate(steps, start=1):
        end = steps[number][0] if number < len(steps) else time[-1]

        def after():
            chosen = edges[edges >= moment + args.delay_ns * NS]
            if chosen.size < args.cycles + 1 or chosen[args.cycles] > end:
                raise MeasurementError(
                    f"fewer than {args.cycles} cycles between {args.delay_ns:g} ns after the step "
                    f"at {moment / NS:.4g} ns and {'the next step' if number < len(steps) else 'the end'}")
            return frequency(chosen, args.cycles) / 1e9

        frequencies.append(report.figure(f"freq_step{number}_{direction}_ghz", after))

    if any(value is None for value in frequencies):
        report.fail("shift_pct: a frequency could not be measured")
        return
    report.figure("shift_pct", lambda: shift_pct(frequencies))


def main(argv=None):
    return waves.run("vdd_step", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
