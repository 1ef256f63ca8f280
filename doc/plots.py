#!/usr/bin/env python3
import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import waves  # noqa: E402
from duty import duty_pct  # noqa: E402
from startup import enable_edge  # noqa: E402
from vdd_step import find_steps, frequency, shift_pct  # noqa: E402
from waves import NS, PHASES, MeasurementError  # noqa: E402

DESCRIPTION = """\
Datasheet plots from the run folders that `signoff run signoff/rotor.toml`
leaves under RUNS/BENCH/CORNER (waves.txt, and run.sp for the corner's VDD).
Writes startup.png, supply_step.png and phases.png to --output and prints the
figures that their captions quote as "name = number".
"""

LINES = ("a0", "b0", "a14", "b14")
CORNERS = ("tt", "ss_cold", "ff_hot")
WIDTH_IN = 8.0
DPI = 100
FINAL_WINDOW = 5 * NS
STEP_DELAY = 50 * NS
STEP_CYCLES = 20
PHASE_PERIODS = 3
COLOURS = 64


def parse(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="?", default="build/signoff/rotor/spec",
                        help="spec folder of a sign-off run (default: build/signoff/rotor/spec)")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder for the PNGs (default: doc)")
    return parser.parse_args(argv)


def run_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder} not found (no {bench} run at {corner})")
    return folder


def supply(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck} not found, so the corner's VDD is unknown")
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", deck.read_text(), re.MULTILINE)
    if match is None:
        raise MeasurementError(f"{deck} sets no .param vdd")
    return float(match.group(1))


def read(runs, bench, corner, columns):
    folder = run_folder(runs, bench, corner)
    data = waves.load(folder, columns)
    print(f"read {folder / waves.WAVES}")
    return data, supply(folder)


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def save(fig, path):
    # a palette of 64 colours keeps the antialiased traces and brings each file to about 60 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "doc/plots.py")
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(path, optimize=True, pnginfo=text)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def startup_plot(runs, output):
    data, vdd = read(runs, "startup", "tt", ("time", "en") + LINES + PHASES)
    time = data["time"]
    threshold = 0.5 * vdd
    enable = enable_edge(time, data["en"], threshold)
    since = (time - enable) / NS
    start, stop = waves.final_window(time, FINAL_WINDOW)

    first_edges = []
    for name in PHASES:
        rises = waves.crossings(time, data[name], threshold, "rise")
        rises = rises[rises > enable]
        if rises.size == 0:
            raise MeasurementError(f"startup tt: {name} never rises after en")
        first_edges.append(rises[0])
    line_edges = waves.inside(waves.crossings(time, data["a0"] - data["b0"], 0.0, "rise"), start, stop)

    figure("startup_tt_en_ns", enable / NS)
    for name in LINES:
        figure(f"startup_tt_swing_{name}_v", waves.peak_to_peak(time, data[name], start, stop))
    figure("startup_tt_first_ph0_after_en_ns", (first_edges[0] - enable) / NS)
    figure("startup_tt_freq_ghz", 1.0 / waves.mean_period(line_edges, "a0 - b0") / 1e9)

    fig, axes = plt.subplots(4, 1, figsize=(WIDTH_IN, 9.0), layout="constrained")
    span = (since[0], since[-1])

    for axis, names, tap in ((axes[0], ("a0", "b0"), 0), (axes[1], ("a14", "b14"), 14)):
        axis.plot(since, data["en"], color="0.6", linewidth=0.8, label="en")
        for name in names:
            axis.plot(since, data[name], linewidth=0.5, label=name)
        axis.set_title(f"Lines at tap {tap}, tt")
        axis.set_ylabel("Voltage (V)")
        axis.set_ylim(-0.2, vdd + 0.5)
        axis.legend(loc="upper right", fontsize="small", ncols=3)

    offset = 2.5
    for k, name in enumerate(PHASES):
        axes[2].plot(since, data[name] + k * offset, linewidth=0.5, label=name)
    axes[2].set_title(f"Phases, each raised by {offset} V above the one before")
    axes[2].set_ylabel("Voltage (V)")
    axes[2].set_ylim(-0.5, 3 * offset + vdd + 1.2)
    axes[2].legend(loc="upper left", fontsize="small", ncols=4)

    for axis in axes[:3]:
        axis.axvline(0.0, color="k", linestyle="--", linewidth=0.8)
        axis.set_xlim(*span)
        axis.set_xlabel("Time from en rising (ns)")

    last = line_edges[-1]
    begin = last - PHASE_PERIODS * waves.mean_period(line_edges, "a0 - b0")
    chosen = (time >= begin) & (time <= last)
    for name in PHASES:
        axes[3].plot(since[chosen], data[name][chosen], label=name)
    axes[3].set_title(f"Phases over the last {PHASE_PERIODS} periods")
    axes[3].set_xlabel("Time from en rising (ns)")
    axes[3].set_ylabel("Voltage (V)")
    axes[3].set_ylim(-0.2, vdd + 0.9)
    axes[3].legend(loc="upper right", fontsize="small", ncols=4)

    save(fig, output / "startup.png")


def supply_step_plot(runs, output):
    data, _ = read(runs, "vdd_step", "tt", ("time", "vdd", "a0", "b0"))
    time = data["time"]
    steps = find_steps(time, data["vdd"], 1.71, 1.89)
    if len(steps) != 1 or steps[0][1] != "rise":
        raise MeasurementError(f"vdd_step tt: expected one upward step, found {len(steps)} steps")
    moment = steps[0][0]
    edges = waves.crossings(time, data["a0"] - data["b0"], 0.0, "rise")

    before = edges[edges < moment][-STEP_CYCLES - 1:]
    after = edges[edges >= moment + STEP_DELAY][:STEP_CYCLES + 1]
    if before.size < STEP_CYCLES + 1 or after.size < STEP_CYCLES + 1:
        raise MeasurementError(f"vdd_step tt: fewer than {STEP_CYCLES} cycles before the step or after its delay")
    frequencies = [frequency(before, STEP_CYCLES), frequency(after, STEP_CYCLES)]

    # the first 15 ns hold the start-up, whose cycles would set the scale
    settled = edges[edges >= 15 * NS]
    cycle = 1.0 / np.diff(settled) / 1e9
    middle = 0.5 * (settled[1:] + settled[:-1]) / NS

    figure("supply_step_tt_step_ns", moment / NS)
    figure("supply_step_tt_freq_before_ghz", frequencies[0] / 1e9)
    figure("supply_step_tt_freq_after_ghz", frequencies[1] / 1e9)
    figure("supply_step_tt_shift_pct", shift_pct(frequencies))
    figure("supply_step_tt_window_start_ns", after[0] / NS)
    figure("supply_step_tt_window_stop_ns", after[-1] / NS)
    figure("supply_step_tt_cycle_min_ghz", cycle.min())
    figure("supply_step_tt_cycle_max_ghz", cycle.max())

    fig, axes = plt.subplots(2, 1, figsize=(WIDTH_IN, 6.0), layout="constrained")
    axes[0].plot(time / NS, data["vdd"])
    axes[0].axvline(moment / NS, color="k", linestyle="--", linewidth=0.8)
    axes[0].set_title("VDD step at tt")
    axes[0].set_ylabel("VDD (V)")
    axes[0].set_xlabel("Time (ns)")

    axes[1].plot(middle, cycle, marker=".", markersize=2, linewidth=0.5, label="each cycle")
    axes[1].axvspan(before[0] / NS, before[-1] / NS, color="C1", alpha=0.25,
                    label=f"{STEP_CYCLES} cycles before the step, {frequencies[0] / 1e9:.4f} GHz")
    axes[1].axvspan(after[0] / NS, after[-1] / NS, color="C2", alpha=0.25,
                    label=f"{STEP_CYCLES} cycles from 50 ns after, {frequencies[1] / 1e9:.4f} GHz")
    axes[1].axvline(moment / NS, color="k", linestyle="--", linewidth=0.8)
    axes[1].set_title("Frequency from the rising zero crossings of a0 - b0")
    axes[1].set_ylabel("Frequency (GHz)")
    axes[1].set_xlabel("Time (ns)")
    axes[1].legend(loc="lower left", fontsize="small")

    save(fig, output / "supply_step.png")


def phases_plot(runs, output):
    fig, axes = plt.subplots(len(CORNERS), 1, figsize=(WIDTH_IN, 7.5), layout="constrained")
    for axis, corner in zip(axes, CORNERS):
        data, vdd = read(runs, "startup", corner, ("time",) + PHASES)
        time = data["time"]
        threshold = 0.5 * vdd
        start, stop = waves.final_window(time, FINAL_WINDOW)
        rises = waves.require_edges(waves.inside(waves.crossings(time, data["ph0"], threshold, "rise"), start, stop),
                                    PHASE_PERIODS + 1, f"startup {corner} ph0 rising edges")
        begin, end = rises[-PHASE_PERIODS - 1], rises[-1]
        period = (end - begin) / PHASE_PERIODS
        chosen = (time >= begin - 0.25 * period) & (time <= end + 0.25 * period)

        figure(f"phases_{corner}_freq_ghz", 1.0 / waves.mean_period(rises, f"startup {corner} ph0") / 1e9)
        for name in PHASES:
            duty = duty_pct(time, data[name], threshold, start, stop, name)
            figure(f"phases_{corner}_duty_{name}_pct", duty, 4)
            axis.plot((time[chosen] - begin) / NS, data[name][chosen], label=f"{name}, duty {duty:.1f}%")
        axis.axhline(threshold, color="0.6", linestyle=":", linewidth=0.8)
        axis.set_title(f"{corner}, VDD {vdd:g} V")
        axis.set_ylabel("Voltage (V)")
        axis.set_ylim(-0.2, vdd + 0.9)
        axis.legend(loc="upper right", fontsize="small", ncols=4)
    axes[-1].set_xlabel("Time from a ph0 rising edge in the final 5 ns (ns)")

    save(fig, output / "phases.png")


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    output = Path(args.output)
    if not output.is_dir():
        print(f"plots: error: output folder {output} not found", file=sys.stderr)
        return 1
    try:
        startup_plot(args.runs, output)
        supply_step_plot(args.runs, output)
        phases_plot(args.runs, output)
    except MeasurementError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
