#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import NS, MeasurementError

COLUMNS = ("time", "en", "q1", "a0", "b0", "a14", "b14")

DESCRIPTION = """\
Direction after each re-enable of the core, read from DIR/waves.txt with the
columns time, en, q1 (a quench net, high while the lines are shorted), a0, b0,
a14 and b14 (the lines at taps 0 and 14). en and q1 are read at half of
SIGNOFF_VDD. The first rising edge of en is the first enable, and every
falling edge after it is a disable followed by a re-enable.

  phaseN_deg     phase of tap 0's wave (a0 - b0, 0 at a rising zero crossing)
                 at the Nth fall of en
  gap_max_deg    largest step between neighbouring disable phases around the
                 circle, 360 / N when the disables are evenly spread
  lagN_deg       mean delay of each rising zero crossing of a14 - b14 after
                 the one of a0 - b0 before it, in degrees of the tap 0 period,
                 over the last --window-ns before the next fall of en (or the
                 end of the record) after the Nth re-enable; forward rotation
                 reads near 90 and reverse near 270
  lag_min_deg    smallest of the lags
  lag_max_deg    largest of the lags
  residual_mv    largest differential voltage at tap 0 or tap 14 over the
                 period before q1 falls after a re-enable, the old wave that
                 the kick meets
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="reenable_core.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--disables", type=int, default=8, help="falls of en expected (default: 8)")
    parser.add_argument("--window-ns", type=float, default=2.0,
                        help="end of each enabled span that sets its lag, in ns (default: 2)")
    parser.add_argument("--phase-window-ns", type=float, default=2.0,
                        help="span before each fall of en that sets the period for its phase (default: 2)")
    return parser.parse_args(argv)


def enable_edges(time, enable, threshold, count):
    rises = waves.crossings(time, enable, threshold, "rise")
    if rises.size == 0:
        raise MeasurementError("en never rises")
    falls = waves.crossings(time, enable, threshold, "fall")
    falls = falls[falls > rises[0]]
    if falls.size != count:
        raise MeasurementError(f"en falls {falls.size} times after the first enable, {count} expected")
    later = [rises[rises > fall] for fall in falls]
    if any(edges.size == 0 for edges in later):
        raise MeasurementError("en does not rise again after every fall")
    return falls, np.array([edges[0] for edges in later])


def period_before(reference, stop, span):
    edges = waves.require_edges(waves.inside(reference, stop - span, stop), 3,
                                f"a0 - b0 rising zero crossings before {stop / NS:.4g} ns")
    return edges, waves.mean_period(edges, "a0 - b0")


def disable_phase(reference, fall, span):
    edges, period = period_before(reference, fall, span)
    return 360.0 * ((fall - edges[-1]) / period % 1.0)


def residual(time, data, quench, threshold, rises, period):
    falls = waves.crossings(time, quench, threshold, "fall")
    worst = 0.0
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasurementError(f"q1 does not fall after the re-enable at {rise / NS:.4g} ns")
        opened = later[0]
        inside = (time >= opened - period) & (time <= opened)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples in the period before {opened / NS:.4g} ns")
        for first, second in (("a0", "b0"), ("a14", "b14")):
            worst = max(worst, float(np.abs(data[first][inside] - data[second][inside]).max()))
    return worst


def largest_gap(phases):
    ordered = np.sort(np.asarray(phases) % 360.0)
    steps = np.diff(np.concatenate((ordered, [ordered[0] + 360.0])))
    return float(steps.max())


def measure(report, argv):
    args = parse(argv)
    if args.disables < 1:
        raise MeasurementError("--disables must be at least 1")
    if args.window_ns <= 0 or args.phase_window_ns <= 0:
        raise MeasurementError("the windows must be positive")
    vdd = waves.supply_voltage()
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    falls, rises = enable_edges(time, data["en"], 0.5 * vdd, args.disables)
    tap0 = waves.crossings(time, data["a0"] - data["b0"], 0.0, "rise")
    tap14 = waves.crossings(time, data["a14"] - data["b14"], 0.0, "rise")
    window = args.window_ns * NS
    ends = np.append(falls[1:], time[-1])

    phases = []
    for number, fall in enumerate(falls, start=1):
        phases.append(report.figure(f"phase{number}_deg",
                                    lambda: disable_phase(tap0, fall, args.phase_window_ns * NS)))
    if any(phase is None for phase in phases):
        report.fail("gap_max_deg: the phase of a disable could not be measured")
    else:
        report.figure("gap_max_deg", lambda: largest_gap(phases))

    def old_wave():
        _, period = period_before(tap0, falls[0], args.phase_window_ns * NS)
        return residual(time, data, data["q1"], 0.5 * vdd, rises, period) * 1e3

    report.figure("residual_mv", old_wave)

    lags = []
    for number, (rise, end) in enumerate(zip(rises, ends), start=1):
        def lag():
            if end - window <= rise:
                raise MeasurementError(f"the span from {rise / NS:.4g} ns lasts {(end - rise) / NS:.3g} ns, "
                                       f"not longer than the {window / NS:.3g} ns window")
            return waves.lag_deg(tap0, tap14, end - window, end, what="lag of tap 14 behind tap 0")
        lags.append(report.figure(f"lag{number}_deg", lag))
    if any(value is None for value in lags):
        report.fail("lag_min_deg, lag_max_deg: the lag after a re-enable could not be measured")
        return
    report.figure("lag_min_deg", lambda: min(lags))
    report.figure("lag_max_deg", lambda: max(lags))


def main(argv=None):
    return waves.run("reenable_core", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
