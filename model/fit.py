#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import waves
from waves import NS, MeasurementError

DESCRIPTION = """\
Fits the behavioural model to block simulations at the corner of the run and
compares it with the transistors. Needs SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR, as signoff sets them for a command bench.

  1. model/core.sp: the core with its receivers and the amplitude loop,
     enabled at 1 ns, to 52 ns, so that the loop has done most of its
     settling before the window. frequency, t_path and duty come from the
     window (duty as the set-reset drivers would make it from r0 and r180);
     the gates and output drivers are not in this run, so t_path leaves out
     their delay. t_quench runs from en to the fall of q1. The loop
     sets the swing, so the model takes it from this run: swing is the mean
     over the window and over taps 0, 7, 14 and 21 of half the peak-to-peak
     of the differential voltage a - b, cycle by cycle. fb_start is the
     footer gate as the shorts open (the preset), fb_run its mean over the
     window.
  2. model/blocks.sp: AC runs of the line at 1 MHz (r_total, l_total, c_line),
     of the four receivers and the kick sinks at 3 GHz (c_load), and of the 28
     extracted pairs at 3 GHz with their footers at fb_run and their sides
     held apart by vd (g and c), and at their trip point with the footers at
     fb_start (g_start).
  3. c_array = Q(swing) / swing, the pairs' charge over the swing, over the
     swing. g_array = -g_start, the gain that the envelope grows with until
     the loop takes over.
  4. model/rotor.sv under Icarus, with those parameters in DIR/model.params.

  core_freq_ghz   transistors, mean of the last 3 ns of a0 - b0 rising crossings
  model_freq_ghz  the model's ph0 frequency
  err_pct         100 |model - core| / core
  g_swing_ms      -G1(swing), the pairs' fundamental conductance at a sine of
                  the swing's amplitude, beside g_need_ms for a check; the
                  lines run closer to square waves, so the two differ
"""

LINE_NAMES = ("r_total", "l_total", "c_line", "g_start", "trip_v", "rail_v", "c_load")
SWING_TAPS = ("vd", "vd7", "vd14", "vd21")
CORE_WINDOW = 3 * NS
RECEIVER_THRESHOLD = 0.8  # half the receiver rail

# Not fitted: these two bear only on power-up, which this bench does not compare. T_SETTLE is the rail
# settling of the powerup bench at tt (0.29 us), and VDD_GOOD a level the regulators pass on the way up,
# not a measured threshold.
VDD_GOOD = 1.6
T_SETTLE = 0.3e-6


def parse(argv):
    parser = argparse.ArgumentParser(prog="fit.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    return parser.parse_args(argv)


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value or value.lower() == "none":
        raise MeasurementError(f"{name} is not set")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {value}")
    return value


def read_blocks(text):
    # "name = value" lines of the line and loads, and "pair vd g c" lines of the sweep
    figures = {}
    sweep = []
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in LINE_NAMES:
            if match.group(1) in figures:
                raise MeasurementError(f"{match.group(1)} is printed twice")
            figures[match.group(1)] = number(match.group(2), match.group(1))
            continue
        if line.startswith("pair "):
            fields = line.split()
            if len(fields) != 4:
                raise MeasurementError(f"pair line {line!r} does not hold vd, g and c")
            sweep.append([number(field, "pair sweep") for field in fields[1:]])
    missing = [name for name in LINE_NAMES if name not in figures]
    if missing:
        raise MeasurementError(f"block run printed no {', '.join(missing)}")
    if len(sweep) < 8:
        raise MeasurementError(f"pair sweep has {len(sweep)} points, at least 8 needed")
    sweep = np.array(sweep)
    if sweep[0, 0] > 1e-9 or np.any(np.diff(sweep[:, 0]) <= 0):
        raise MeasurementError("pair sweep must start at vd = 0 and rise")
    for name in ("r_total", "l_total", "c_line", "rail_v"):
        if figures[name] <= 0:
            raise MeasurementError(f"{name} is {figures[name]:g}, not positive")
    return figures, sweep


def fundamental_conductance(vd, g, amplitude, points=2048):
    # for an odd current i(v) with incremental conductance g(v), the fundamental
    # of i at v = A sin(t) over A is (1/pi) times the integral of g(A sin t) cos^2 t
    if amplitude > vd[-1]:
        raise MeasurementError(f"amplitude {amplitude:.3g} V is past the sweep's {vd[-1]:.3g} V")
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    sample = np.interp(np.abs(amplitude * np.sin(theta)), vd, g)
    return float(np.mean(sample * np.cos(theta) ** 2) * 2)


def charge_capacitance(vd, c, amplitude, points=2048):
    # charge moved over the swing, over the swing: the lines are close to square
    # waves (third harmonic near a third of the fundamental), so an edge sees the
    # whole swing's charge
    if amplitude > vd[-1]:
        raise MeasurementError(f"amplitude {amplitude:.3g} V is past the sweep's {vd[-1]:.3g} V")
    grid = (np.arange(points) + 0.5) * amplitude / points
    return float(np.mean(np.interp(grid, vd, c)))


def array_figures(figures, sweep, amplitude):
    # the loop sets the swing, and the envelope grows at the preset's gain until the loop takes over
    g_array = -figures["g_start"]
    if g_array <= 0:
        raise MeasurementError("the pairs do not gain at their trip point with the footers at the preset, so the ring cannot start")
    return charge_capacitance(sweep[:, 0], sweep[:, 2], amplitude), g_array


def run_ngspice(directory, name, body, parameters=None):
    deck = directory / f"{name}.sp"
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    values = "".join(f".param {key} = {value:.9g}\n" for key, value in (parameters or {}).items())
    deck.write_text(f"model fit: {name}\n.include {header}\n.include {netlist}\n"
                    f".include {ROOT / 'spice/comp_array.spice'}\n{values}.include {ROOT / 'model' / body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasurementError(f"ngspice {name} failed, see {name}.log")
    return result.stdout


def cycle_amplitude(time, vd, start, stop, what):
    # half the peak-to-peak of a - b between consecutive rising zero crossings
    edges = waves.require_edges(waves.inside(waves.crossings(time, vd, 0.0, "rise"), start, stop), 3,
                                f"core {what} rising crossings")
    return float(np.mean([waves.peak_to_peak(time, vd, first, last) / 2 for first, last in zip(edges[:-1], edges[1:])]))


def core_figures(directory):
    record = waves.load(directory, ("en", "q1", "fb", "r0", "r180") + SWING_TAPS)
    time = record["time"]
    start, stop = waves.final_window(time, CORE_WINDOW)
    rising = waves.inside(waves.crossings(time, record["vd"], 0.0, "rise"), start, stop)
    period = waves.mean_period(rising, "core a0 - b0 rising crossings")
    vdd = waves.supply_voltage()
    enable = waves.crossings(time, record["en"], vdd / 2, "rise")
    opened = waves.crossings(time, record["q1"], vdd / 2, "fall")
    if enable.size == 0 or opened.size == 0:
        raise MeasurementError("en never rises or the quench net q1 never falls in the core run")
    # the set-reset drivers rise with r0 and fall with r180, so those edges give the outputs' duty
    set_edges = waves.require_edges(
        waves.inside(waves.crossings(time, record["r0"], RECEIVER_THRESHOLD, "rise"), start, stop), 3, "receiver r0 rising edges")
    reset_edges = waves.crossings(time, record["r180"], RECEIVER_THRESHOLD, "rise")
    path = np.mean([edge - rising[rising <= edge][-1] for edge in set_edges if np.any(rising <= edge)])
    high = [reset_edges[reset_edges > edge][0] - edge for edge in set_edges[:-1] if np.any(reset_edges > edge)]
    waves.require_edges(high, 2, "receiver r180 rising edges after r0")
    return {
        "frequency": 1 / period,
        "t_quench": float(opened[0] - enable[0]),
        "t_path": float(path),
        "duty": float(100 * np.mean(high) / period),
        "swing": float(np.mean([cycle_amplitude(time, record[tap], start, stop, tap) for tap in SWING_TAPS])),
        "fb_start": float(np.interp(opened[0], time, record["fb"])),
        "fb_run": waves.average(time, record["fb"], start, stop),
    }


def model_frequency(directory, parameters, args):
    params = directory / "model.params"
    params.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    program = directory / "model.vvp"
    sources = [str(ROOT / "model/rotor.sv"), str(ROOT / "rtl/sequencer.sv"), str(ROOT / "model/tb_frequency.sv")]
    compiled = subprocess.run([args.iverilog, "-g2012", "-o", str(program)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run([args.vvp, "-n", str(program), f"+params={params}"], cwd=directory,
                            capture_output=True, text=True)
    (directory / "model.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^freq_ghz = (\S+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise MeasurementError("the model run failed or printed no single freq_ghz, see model.log")
    return number(found[0], "model freq_ghz") * 1e9


def body(report, argv):
    args = parse(argv)
    directory = Path(environment("SIGNOFF_DIR"))

    run_ngspice(directory, "core", "core.sp")
    core = core_figures(directory)
    figures, sweep = read_blocks(run_ngspice(directory, "blocks", "blocks.sp",
                                             {"fb_start": core["fb_start"], "fb_run": core["fb_run"]}))
    vd, g = sweep[:, 0], sweep[:, 1]
    amplitude = core["swing"]
    c_array, g_array = array_figures(figures, sweep, amplitude)
    c_total = figures["c_line"] + c_array + figures["c_load"]

    parameters = {
        "l_total": figures["l_total"],
        "r_total": figures["r_total"],
        "c_line": figures["c_line"],
        "c_array": c_array,
        "c_load": figures["c_load"],
        "g_array": g_array,
        "swing": amplitude,
        "t_quench": core["t_quench"],
        "t_path": core["t_path"],
        "duty": core["duty"],
        "vdd_good": VDD_GOOD,
        "t_settle": T_SETTLE,
    }
    model = model_frequency(directory, parameters, args)

    report.figure("l_total_nh", lambda: figures["l_total"] * 1e9)
    report.figure("r_total_ohm", lambda: figures["r_total"])
    report.figure("c_line_pf", lambda: figures["c_line"] * 1e12)
    report.figure("c_array_pf", lambda: c_array * 1e12)
    report.figure("c_array_trip_pf", lambda: sweep[0, 2] * 1e12)
    report.figure("c_load_pf", lambda: figures["c_load"] * 1e12)
    report.figure("g_array_ms", lambda: g_array * 1e3)
    report.figure("g_need_ms", lambda: figures["r_total"] * c_total / figures["l_total"] * 1e3)
    report.figure("g_swing_ms", lambda: -fundamental_conductance(vd, g, amplitude) * 1e3)
    report.figure("q_line", lambda: 2 * math.pi * 3e9 * figures["l_total"] / figures["r_total"])
    report.figure("swing_v", lambda: amplitude)
    report.figure("fb_start_v", lambda: core["fb_start"])
    report.figure("fb_run_v", lambda: core["fb_run"])
    report.figure("core_freq_ghz", lambda: core["frequency"] / 1e9)
    report.figure("model_freq_ghz", lambda: model / 1e9)
    report.figure("err_pct", lambda: 100 * abs(model - core["frequency"]) / core["frequency"])


if __name__ == "__main__":
    sys.exit(waves.run("fit.py", body, sys.argv[1:]))
