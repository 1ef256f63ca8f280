#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import waves
from waves import MeasurementError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
FIGURES = "noise.txt"
REQUIRED = ("rtot_ohm", "ltot_nh", "cline_pf", "carr_pf", "array_noise_pa", "line_port_g_ms",
            "line_port_noise_pa", "rx_noise_mv", "rx_gain")
THERMAL_TOLERANCE = 0.05

DESCRIPTION = """\
Phase-noise and jitter estimate from the figures that bench/noise.sp writes to
DIR/noise.txt as "name = number" lines. The ring is taken as one tank of
capacitance C_total = cline + carr and parallel loss resistance
R_p = L_total / (R_total C_total), holding a differential amplitude equal to
the peak-to-peak swing of one line. SIGNOFF_TEMP (C) gives kT.

  c_total_pf          line and array capacitance
  q_tank              2 pi f L_total / R_total
  r_parallel_ohm      R_p
  line_noise_pa       4kT / R_p as a current density, pA/sqrt(Hz)
  line_port_ratio     the line's noise at tap 0 over 4kT Re(Y) there; must be 1
                      within 5%, or the line's resistors are not thermal
  total_noise_pa      array and line together
  noise_factor        total noise power over 4kT / R_p
  phase_noise_dbc_hz  10 log10[(i_n^2/df) / (16 pi^2 C_total^2 V0^2 df^2)] at
                      --offset-mhz, the linear time-invariant tank form
  rx_input_noise_mv   receiver output noise (rms) over its gain at 3 GHz
  slope_mv_ps         pi f times the differential swing, twice the line swing
  rx_jitter_fs        rx_input_noise_mv over slope_mv_ps
"""


def parse(argv):
    parser = argparse.ArgumentParser(prog="noise.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("directory", help="run folder holding noise.txt")
    parser.add_argument("--swing-v", type=float, required=True, help="peak-to-peak swing of one line, V")
    parser.add_argument("--freq-ghz", type=float, required=True, help="oscillation frequency, GHz")
    parser.add_argument("--corner", required=True, help="corner that the swing and frequency belong to")
    parser.add_argument("--offset-mhz", type=float, default=1.0, help="offset from the carrier (default: 1)")
    return parser.parse_args(argv)


def read_figures(directory):
    folder = Path(directory)
    path = folder / FIGURES
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is not a directory")
    if not path.is_file():
        raise MeasurementError(f"{path} not found")

    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, text = line.partition("=")
        name = name.strip()
        if not separator or not name:
            raise MeasurementError(f"{path} line {number} is not 'name = number': {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: {name} is not a number: {text.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: {name} is {value}")
        if name in values:
            raise MeasurementError(f"{path} gives {name} twice")
        values[name] = value

    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    for name in REQUIRED:
        if values[name] <= 0:
            raise MeasurementError(f"{path}: {name} must be positive, not {values[name]:g}")
    return values


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise MeasurementError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not -60 <= celsius <= 200:
        raise MeasurementError(f"SIGNOFF_TEMP {celsius:g} C is outside -60 to 200 C")
    return celsius + ZERO_CELSIUS


def estimate(values, kelvin, swing, frequency, offset):
    four_kt = 4 * BOLTZMANN * kelvin
    capacitance = (values["cline_pf"] + values["carr_pf"]) * 1e-12
    inductance = values["ltot_nh"] * 1e-9
    resistance = values["rtot_ohm"]
    parallel = inductance / (resistance * capacitance)

    port_ratio = (values["line_port_noise_pa"] * 1e-12) ** 2 / (four_kt * values["line_port_g_ms"] * 1e-3)
    if abs(port_ratio - 1) > THERMAL_TOLERANCE:
        raise MeasurementError(
            f"the line's noise at tap 0 is {port_ratio:.3f} times 4kT Re(Y) there, so its resistors do not "
            f"make thermal noise at {kelvin - ZERO_CELSIUS:g} C and the line term cannot be trusted")

    line = four_kt / parallel
    total = (values["array_noise_pa"] * 1e-12) ** 2 + line
    ratio = total / (16 * math.pi ** 2 * capacitance ** 2 * swing ** 2 * offset ** 2)
    slope = math.pi * frequency * 2 * swing
    input_noise = values["rx_noise_mv"] * 1e-3 / values["rx_gain"]

    return {
        "c_total_pf": capacitance * 1e12,
        "q_tank": 2 * math.pi * frequency * inductance / resistance,
        "r_parallel_ohm": parallel,
        "line_noise_pa": math.sqrt(line) * 1e12,
        "line_port_ratio": port_ratio,
        "total_noise_pa": math.sqrt(total) * 1e12,
        "noise_factor": total / line,
        "phase_noise_dbc_hz": 10 * math.log10(ratio),
        "rx_input_noise_mv": input_noise * 1e3,
        "slope_mv_ps": slope * 1e-9,
        "rx_jitter_fs": input_noise / slope * 1e15,
    }


def measure(report, argv):
    args = parse(argv)
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is not None and corner != args.corner:
        raise MeasurementError(f"swing and frequency are given for {args.corner}, but this run is at {corner}")
    if not (args.swing_v > 0 and args.freq_ghz > 0 and args.offset_mhz > 0):
        raise MeasurementError("--swing-v, --freq-ghz and --offset-mhz must be positive")
    values = read_figures(args.directory)
    kelvin = temperature()

    for name, value in values.items():
        report.figure(name, lambda value=value: value)
    results = estimate(values, kelvin, args.swing_v, args.freq_ghz * 1e9, args.offset_mhz * 1e6)
    for name, value in results.items():
        report.figure(name, lambda value=value: value)


def main(argv=None):
    return waves.run("noise", measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
