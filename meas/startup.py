#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from duty import duty_pct
from waves import NS, PHASES, MeasurementError

LINES = ("a0", "b0", "a14", "b14")
COLUMNS = ("time", "en", "idd") + LINES + PHASES

DESCRIPTION = """\
Start-up figures of one enable, read from DIR/waves.txt with the columns
time, en, idd (VDD current into the macro, A), a0, b0, a14, b14 (the lines
at taps 0 and 14) and ph0, ph90, ph180, ph270. SIGNOFF_VDD sets the logic
threshold (half of it). The final window is the end of the record.

  swing_min_v     smallest peak-to-peak swing of the four lines, final window
  t90_max_ns      latest time from the en rising edge at which a line's swing,
                  taken over one period and stepped by half a period, first
                  reaches 90% of its final swing
  lag90_deg       mean delay of each ph90 rising edge after the ph0 rising edge
                  before it, in degrees of the ph0 period, final window
  order_faults    rising edges out of the order ph0, ph90, ph180, ph270 from
                  the en rising edge on, ph0 due first
  out_swing_frac  smallest output swing over SIGNOFF_VDD, final window
  duty_PHASE_pct  duty cycle of each phase, the mean over the whole cycles of
                  the final window
  duty_min_pct    lowest of the four, and duty_max_pct the highest
  freq_ghz        from the rising zero crossings of a0 - b0, final window
  idd_ma          mean idd over the whole periods of the final window
  idd_disabled_ma mean idd from the start of the record to the en rising edge
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="startup.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding waves.txt")
    parser.add_argument("--window-ns", type=float, default=5.0, help="final window in ns (default: 5)")
    return parser.parse_args(argv)


def enable_edge(time, enable, threshold):
    rises = waves.crossings(time, enable, threshold, "rise")
    if rises.size == 0:
        raise MeasurementError("en never rises")
    falls = waves.crossings(time, enable, threshold, "fall")
    if np.any(falls > rises[-1]):
        raise MeasurementError("en falls again after its last rising edge")
    return float(rises[-1])


def line_edges(data, start, stop):
    edges = waves.crossings(data["time"], data["a0"] - data["b0"], 0.0, "rise")
    return waves.require_edges(waves.inside(edges, start, stop), 3, "a0 - b0 rising zero crossings")


def start_time(time, values, enable, period, target):
    step = 0.5 * period
    count = 2
    while enable + count * step <= time[-1]:
        stop = enable + count * step
        if waves.peak_to_peak(time, values, stop - period, stop) >= target:
            return stop - enable
        count += 1
    raise MeasurementError("swing never reaches 90% of its final value")


def measure(report, argv):
    args = parse(argv)
    vdd = waves.supply_voltage()
    data = waves.load(args.directory, COLUMNS)
    time = data["time"]
    threshold = 0.5 * vdd
    start, stop = waves.final_window(time, args.window_ns * NS)

    def swing_min():
        return min(waves.peak_to_peak(time, data[name], start, stop) for name in LINES)

    def t90_max():
        enable = enable_edge(time, data["en"], threshold)
        if enable >= start:
            raise MeasurementError("en rises inside the final window")
        period = waves.mean_period(line_edges(data, start, stop), "a0 - b0")
        worst = 0.0
        for name in LINES:
            final = waves.peak_to_peak(time, data[name], start, stop)
            if final <= 0:
                raise MeasurementError(f"{name} does not swing in the final window")
            try:
                worst = max(worst, start_time(time, data[name], enable, period, 0.9 * final))
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
        return worst / NS

    def lag90():
        rising = {name: waves.crossings(time, data[name], threshold, "rise") for name in ("ph0", "ph90")}
        return waves.lag_deg(rising["ph0"], rising["ph90"], start, stop)

    def faults():
        return waves.order_faults(time, data, threshold, enable_edge(time, data["en"], threshold))

    def out_swing():
        return min(waves.peak_to_peak(time, data[name], start, stop) for name in PHASES) / vdd

    def frequency():
        return 1.0 / waves.mean_period(line_edges(data, start, stop), "a0 - b0") / 1e9

    def current():
        edges = line_edges(data, start, stop)
        return waves.average(time, data["idd"], edges[0], edges[-1]) * 1e3

    report.figure("swing_min_v", swing_min)
    report.figure("t90_max_ns", t90_max)
    report.figure("lag90_deg", lag90)
    report.figure("order_faults", faults)
    report.figure("out_swing_frac", out_swing)
    duties = {}
    for name in PHASES:
        try:
            duties[name] = duty_pct(time, data[name], threshold, start, stop, name)
        except MeasurementError as error:
            report.fail(f"duty_{name}_pct: {error}")
        else:
            report.figure(f"duty_{name}_pct", lambda value=duties[name]: value)
    if len(duties) == len(PHASES):
        report.figure("duty_min_pct", lambda: min(duties.values()))
        report.figure("duty_max_pct", lambda: max(duties.values()))

    def disabled_current():
        enable = enable_edge(time, data["en"], threshold)
        return waves.average(time, data["idd"], time[0], enable) * 1e3

    report.figure("freq_ghz", frequency)
    report.figure("idd_ma", current)
    report.figure("idd_disabled_ma", disabled_current)


def main(argv=None):
    return waves.run("startup", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
