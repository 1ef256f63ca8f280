#!/usr/bin/env python3
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import waves
from waves import MeasurementError

DESCRIPTION = """\
Figures of the sequencer's OpenROAD run whose WORK_HOME is DIR, read from the
corner slack report of its final step (flow/corner_slack.tcl), the metrics of
detailed routing and of the final report, and the KLayout DRC report.

  setup_slack_ns   worst setup slack over the slow and fast corners, routed and extracted
  hold_slack_ns    worst hold slack over the same corners
  violations       routing DRC violations, nets that break the antenna rule, the final
                   report's max slew, capacitance and fanout violations, and KLayout DRC items
"""

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RUN = Path("sky130hd") / "sequencer" / "base"
SLACK_LINE = re.compile(r"(\w+) (\w+) (-?\d+\.\d+)")
COUNTS = {
    "5_2_route.json": ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"),
    "6_report.json": ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"),
}


def parse(argv):
    parser = argparse.ArgumentParser(prog="flow_figures.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="the flow's WORK_HOME")
    return parser.parse_args(argv)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path} can't be read: {error.strerror}") from None


def corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] not in CHECKS or match[2] not in CORNERS:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise MeasurementError(f"{path}:{number}: {key[0]} slack at {key[1]} given twice")
        slacks[key] = float(match[3])
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise MeasurementError(f"{path} lacks the {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


def metric_counts(folder):
    total = 0
    for name, keys in COUNTS.items():
        path = folder / name
        try:
            metrics = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path} is not JSON: {error}") from None
        for key in keys:
            value = metrics.get(key) if isinstance(metrics, dict) else None
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise MeasurementError(f"{path} has no count {key} (found {value!r})")
            total += value
    return total


def drc_items(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path} is not a complete report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError(f"{path} is not a KLayout report database with items")
    return len(items.findall("item"))


def measure(report, argv):
    args = parse(argv)
    work = Path(args.directory)
    slacks = None
    try:
        slacks = corner_slacks(work / "reports" / RUN / "6_corner_slack.rpt")
    except MeasurementError as error:
        report.fail(str(error))
    if slacks is not None:
        report.figure("setup_slack_ns", lambda: worst(slacks, "setup"))
        report.figure("hold_slack_ns", lambda: worst(slacks, "hold"))
    report.figure("violations", lambda: metric_counts(work / "logs" / RUN)
                  + drc_items(work / "reports" / RUN / "6_drc.lyrdb"))


def main(argv=None):
    return waves.run("flow_figures", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
