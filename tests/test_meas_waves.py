import math
import subprocess
import sys

import numpy as np
import pytest

from cases.meas_signals import NS, PS, ROOT, VDD, corners, grid, square, write_waves

import waves
from waves import MeasurementError


def write_text(directory, text):
    (directory / "waves.txt").write_text(text)
    return directory


def test_load_picks_columns(tmp_path):
    write_text(tmp_path, " time  a  b \n 0 1 2 \n 1e-9 3 4 \n 2e-9 5 6 \n")
    data = waves.load(tmp_path, ("time", "b"))
    assert list(data) == ["time", "b"]
    assert data["b"].tolist() == [2, 4, 6]
    assert data["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" time a\n", "data rows"),
    (" time a\n 0 1\n", "data rows"),
    (" a time\n 0 1\n 1 2\n", "expected time"),
    (" time a a\n 0 1 1\n 1 2 2\n", "repeats"),
    (" time a\n 0 1\n 1e-9 2 3\n", "parse"),
    (" time a\n 0 1\n 1e-9 2\n", "lacks"),
    (" time a\n 0 1\n 1e-9 x\n", "parse"),
    (" time a\n 0 1\n 1e-9 nan\n", "NaN"),
    (" time a\n 0 1\n 1e-9 inf\n", "NaN"),
    (" time a\n 2e-9 1\n 1e-9 2\n", "backwards"),
    (" time a\n 1e-9 1\n 1e-9 2\n", "no time"),
])
def test_load_refuses_bad_files(tmp_path, text, message):
    write_text(tmp_path, text)
    columns = ("time", "a", "b") if "lacks" == message else ("time", "a")
    with pytest.raises(MeasurementError, match=message):
        waves.load(tmp_path, columns)


def test_load_needs_a_directory(tmp_path):
    with pytest.raises(MeasurementError, match="not a directory"):
        waves.load(tmp_path / "absent", ("time",))
    with pytest.raises(MeasurementError, match="not found"):
        waves.load(tmp_path, ("time",))


@pytest.mark.parametrize("text", [None, "", "x", "nan", "-1.8", "0"])
def test_supply_refuses_bad_values(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        waves.supply_voltage()


def test_supply_reads_volts(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert waves.supply_voltage() == pytest.approx(1.71)


def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert waves.crossings(time, values, 0.75, "rise").tolist() == pytest.approx([0.75, 3.25])
    assert waves.crossings(time, values, 0.75, "fall").tolist() == pytest.approx([1.25])
    assert waves.crossings(time, values, 0.75, "both").tolist() == pytest.approx([0.75, 1.25, 3.25])
    with pytest.raises(ValueError):
        waves.crossings(time, values, 0.75, "up")


def test_square_edges_land_on_their_times():
    rises, falls = np.array([1.0, 3.0]) * NS, np.array([2.2, 4.4]) * NS
    time = grid(5 * NS, 30 * PS, corners(rises, falls))
    values = square(time, rises, falls)
    assert waves.crossings(time, values, VDD / 2, "rise") == pytest.approx(rises, abs=1e-16)
    assert waves.crossings(time, values, VDD / 2, "fall") == pytest.approx(falls, abs=1e-16)


def test_schmitt_edges_ignore_ringing():
    time = np.linspace(0, 10, 1001)
    values = np.where(time < 3, 1.71, 1.89) - np.where(time >= 3, 0.06 * np.cos(8 * (time - 3)) * np.exp(-(time - 3)), 0)
    values = np.where(time >= 7, 1.71, values)
    rises, falls = waves.schmitt_edges(time, values, 1.755, 1.845)
    assert rises.tolist() == pytest.approx([2.995], abs=0.01)
    assert falls.tolist() == pytest.approx([6.995], abs=0.01)


def test_average_over_uneven_steps():
    time = np.array([0.0, 0.1, 0.5, 2.0, 3.0])
    values = 2.0 * time + 1.0
    assert waves.average(time, values, 0.25, 2.5) == pytest.approx(2.0 * 1.375 + 1.0)
    with pytest.raises(MeasurementError):
        waves.average(time, values, -1.0, 2.0)


@pytest.mark.parametrize("delay, expected", [(0.25, 90.0), (0.75, 270.0), (0.999, 359.64)])
def test_lag_in_degrees(delay, expected):
    reference = np.arange(0, 40) * 1.0
    assert waves.lag_deg(reference, reference + delay, 5, 35) == pytest.approx(expected, abs=0.01)


def test_lag_wraps_on_the_circle():
    reference = np.arange(0, 40) * 1.0
    lagging = reference + np.where(np.arange(40) % 2, 0.002, 0.998)
    lag = waves.lag_deg(reference, lagging, 5, 35)
    assert waves.distance_deg(lag, 0.0) < 0.5


def test_lag_refuses_missing_reference_edges():
    reference = np.concatenate([np.arange(0, 10), np.arange(14, 30)]) * 1.0
    with pytest.raises(MeasurementError, match="missing"):
        waves.lag_deg(reference, np.arange(0, 30) + 0.25, 5, 29)


def test_lag_refuses_too_few_edges():
    with pytest.raises(MeasurementError, match="edges"):
        waves.lag_deg(np.array([0.0, 1.0]), np.array([0.25, 1.25]), 0, 2)


@pytest.mark.parametrize("angle, distance", [(90, 0), (135, 45), (45, 45), (270, 180), (350, 100), (0, 90)])
def test_distance_from_ninety(angle, distance):
    assert waves.distance_deg(angle, 90) == pytest.approx(distance)


@pytest.mark.parametrize("text, expected", [
    ("1:2", (1 * NS, 2 * NS)),
    (":2", (-math.inf, 2 * NS)),
    ("3:", (3 * NS, math.inf)),
])
def test_windows_in_ns(text, expected):
    assert waves.ns_window(text, "--quiet") == pytest.approx(expected)


@pytest.mark.parametrize("text", ["2", "2:1", "a:b", "1:1"])
def test_windows_refuse_bad_text(text):
    with pytest.raises(MeasurementError):
        waves.ns_window(text, "--quiet")


@pytest.mark.parametrize("name", ["startup", "vdd_step", "ripple", "duty", "toggles"])
def test_command_line(tmp_path, name):
    script = ROOT / "meas" / f"{name}.py"
    shown = subprocess.run([sys.executable, str(script), "--help"], capture_output=True, text=True)
    assert shown.returncode == 0 and "usage" in shown.stdout
    failed = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True,
                            env={"SIGNOFF_VDD": "1.8", "RIPPLE_START_NS": "1"})
    assert failed.returncode != 0 and failed.stdout == ""
    assert "waves.txt not found" in failed.stderr


def test_command_line_prints_figures(tmp_path):
    period = 1 / 3e9
    rises = [np.arange(0.1 * NS + k * period / 4, 10 * NS, period) for k in range(4)]
    time = grid(10 * NS, 20 * PS, *[corners(r, r + period / 2) for r in rises])
    columns = {"time": time}
    for name, edges in zip(("ph0", "ph90", "ph180", "ph270"), rises):
        columns[name] = square(time, edges, edges + period / 2)
    write_waves(tmp_path, columns)
    result = subprocess.run([sys.executable, str(ROOT / "meas" / "duty.py"), str(tmp_path)],
                            capture_output=True, text=True, env={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["duty_min_pct = 50", "duty_max_pct = 50", "lag90_deg = 90"]
