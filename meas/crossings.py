#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

DESCRIPTION = """\
Table of the crossing runs. For each bench and corner, DIR/BENCH.CORNER.log
holds what signoff sim printed and DIR/BENCH.CORNER.time the line
"cpu_s USER SYSTEM". Each row of the limits files whose figure the bench
prints, and which holds at every corner, is compared with its min and max.
A run that printed no figures gives its rows no value. The table goes to
--output and to stdout, and the exit status is 1 when a row is missed or
has no value.
"""

BLOCKS = {
    "comp_gm": "Compensator array",
    "reg_loop": "Regulators",
    "startup.swing_min_v": "Ring, kick, quench control",
    "startup.t90_max_ns": "Ring, kick, quench control",
    "startup": "Receivers, clock gates, output drivers",
    "duty": "Receivers, clock gates, output drivers",
}


class TableError(Exception):
    pass


def parse(argv):
    parser = argparse.ArgumentParser(prog="crossings.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="folder of the runs' logs and times")
    parser.add_argument("--limits", action="append", required=True,
                        help="configuration or limits file with [[spec]] rows (repeatable)")
    parser.add_argument("--benches", required=True, help="benches, separated by spaces")
    parser.add_argument("--corners", required=True, help="corners, separated by spaces")
    parser.add_argument("--output", help="markdown table to write")
    return parser.parse_args(argv)


def read_rows(paths, benches):
    rows = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                specs = tomllib.load(handle).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for spec in specs:
            bench, _, name = spec["figure"].partition(".")
            if bench in benches and "corners" not in spec:
                rows.append(spec)
    return rows


def read_figures(path, bench, corner):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    prefix = f"{bench} {corner}: "
    printed = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    if len(printed) > 1:
        raise TableError(f"{path} has {len(printed)} lines of figures for {bench} at {corner}")
    if not printed or "=" not in printed[0]:
        reason = printed[0] if printed else (lines[0] if lines else "empty log")
        return None, reason.strip()

    figures = {}
    for item in printed[0].split(", "):
        name, equals, text = item.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise TableError(f"{path}: cannot read the figure {item!r}")
        figures.setdefault(name, []).append(value)
    return figures, ""


def read_cpu(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if words[:1] == ["cpu_s"]:
            try:
                user, system = float(words[1]), float(words[2])
            except (IndexError, ValueError):
                break
            return user + system
    raise TableError(f"{path} has no line cpu_s USER SYSTEM")


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    else:
        text = f"at most {spec['max']:g}{unit}"
    return text + " (stretch)" if spec.get("stretch") else text


def judge(spec, values):
    low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
    met = all(low <= value <= high for value in values)
    if "max" not in spec:
        shown = f"{min(values):.5g}"
    elif "min" not in spec:
        shown = f"{max(values):.5g}"
    elif len(values) == 1:
        shown = f"{values[0]:.5g}"
    else:
        shown = f"{min(values):.5g} to {max(values):.5g}"
    return shown, met


def block_of(figure):
    bench = figure.partition(".")[0]
    return BLOCKS.get(figure, BLOCKS.get(bench, bench))


def table(directory, rows, benches, corners):
    lines = ["| Block | Bench | Corner | Row | Figure | Limit | Value | Status | CPU time |",
             "|---|---|---|---|---|---|---|---|---|"]
    failures = 0
    for bench in benches:
        bench_rows = [spec for spec in rows if spec["figure"].partition(".")[0] == bench]
        if not bench_rows:
            raise TableError(f"no row that holds at every corner names a figure of {bench}")
        for corner in corners:
            stem = Path(directory) / f"{bench}.{corner}"
            figures, reason = read_figures(stem.with_suffix(stem.suffix + ".log"), bench, corner)
            cpu = read_cpu(stem.with_suffix(stem.suffix + ".time"))
            for spec in bench_rows:
                name = spec["figure"].partition(".")[2]
                if figures is None or name not in figures:
                    shown, status = "", "no value" + (f": {reason}" if reason else "")
                    failures += not spec.get("stretch")
                else:
                    shown, met = judge(spec, figures[name])
                    status = "met" if met else "missed"
                    failures += not met and not spec.get("stretch")
                lines.append(f"| {block_of(spec['figure'])} | {bench} | {corner} | {spec['name']} | {name} "
                             f"| {limit_text(spec)} | {shown} | {status} | {cpu:.1f} s |")
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    benches, corners = args.benches.split(), args.corners.split()
    try:
        if not benches or not corners:
            raise TableError("no bench or no corner given")
        rows = read_rows(args.limits, benches)
        text, failures = table(args.directory, rows, benches, corners)
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    if args.output:
        Path(args.output).write_text(text)
    print(text, end="")
    if failures:
        print(f"crossings: {failures} rows missed or gave no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
