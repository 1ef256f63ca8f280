import subprocess
import sys

import numpy as np
import pytest

from cases.meas_signals import NS, PS, ROOT, grid, square, write_waves

sys.path.insert(0, str(ROOT / "model"))

import fit
from waves import MeasurementError

PERIOD = 1 / 3.0e9
SWEEP = np.round(np.arange(0.0, 1.55, 0.1), 2)


def blocks_text(g=None, c=None, drop=None, extra=""):
    g = -30e-3 + 20e-3 * SWEEP**2 if g is None else g
    c = np.full_like(SWEEP, 1.1e-12) if c is None else c
    figures = {"r_total": "16.8", "l_total": "6.65e-09", "c_line": "2.81e-12", "g_start": "-0.038",
               "trip_v": "0.76", "rail_v": "1.45", "c_load": "4.2e-14"}
    lines = [f"{name} = {value}" for name, value in figures.items() if name != drop]
    lines += ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    lines += [f"pair {v:g} {gv:.9g} {cv:.9g}" for v, gv, cv in zip(SWEEP, g, c)]
    return "\n".join(lines) + "\n" + extra


# cycle averages

def test_fundamental_conductance_of_a_constant_is_itself():
    assert fit.fundamental_conductance(SWEEP, np.full_like(SWEEP, -7e-3), 1.2) == pytest.approx(-7e-3, rel=1e-6)


def test_fundamental_conductance_of_a_square_law():
    # g = k v^2 at v = A sin t: (1/pi) integral of k A^2 sin^2 cos^2 = k A^2 / 4
    fine = np.linspace(0, 1.5, 3001)
    assert fit.fundamental_conductance(fine, 8e-3 * fine**2, 1.2) == pytest.approx(8e-3 * 1.44 / 4, rel=1e-4)


def test_charge_capacitance_of_a_ramp_is_its_middle():
    assert fit.charge_capacitance(SWEEP, 1e-12 + 0.4e-12 * SWEEP, 1.0) == pytest.approx(1.2e-12, rel=1e-6)


def test_averages_refuse_an_amplitude_past_the_sweep():
    with pytest.raises(MeasurementError):
        fit.fundamental_conductance(SWEEP, SWEEP, 1.6)
    with pytest.raises(MeasurementError):
        fit.charge_capacitance(SWEEP, SWEEP, 1.6)


# array figures at the loop's swing

def test_array_figures_by_hand():
    figures, sweep = fit.read_blocks(blocks_text(c=1e-12 + 0.4e-12 * SWEEP))
    c_array, g_array = fit.array_figures(figures, sweep, 1.1)
    assert c_array == pytest.approx(1e-12 + 0.2e-12 * 1.1, rel=1e-6)
    assert g_array == pytest.approx(0.038)


def test_array_that_does_not_gain_at_the_preset_fails():
    figures, sweep = fit.read_blocks(blocks_text().replace("g_start = -0.038", "g_start = 0.002"))
    with pytest.raises(MeasurementError, match="cannot start"):
        fit.array_figures(figures, sweep, 1.1)


def test_array_figures_refuse_a_swing_past_the_sweep():
    figures, sweep = fit.read_blocks(blocks_text())
    with pytest.raises(MeasurementError):
        fit.array_figures(figures, sweep, 1.6)


# block run output

def test_blocks_parse():
    figures, sweep = fit.read_blocks(blocks_text())
    assert figures["l_total"] == pytest.approx(6.65e-9)
    assert sweep[3, 0] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["r_total", "l_total", "c_line", "g_start", "rail_v", "c_load"])
def test_blocks_missing_a_figure_fail(name):
    with pytest.raises(MeasurementError, match=name):
        fit.read_blocks(blocks_text(drop=name))


def test_blocks_garbled_number_fails():
    with pytest.raises(MeasurementError):
        fit.read_blocks(blocks_text().replace("l_total = 6.65e-09", "l_total = 6.65e-09x"))


def test_blocks_repeated_figure_fails():
    with pytest.raises(MeasurementError, match="twice"):
        fit.read_blocks(blocks_text(extra="c_line = 2.81e-12\n"))


def test_blocks_short_sweep_fails():
    lines = blocks_text().splitlines()
    pairs = [line for line in lines if line.startswith("pair ")]
    text = "\n".join(line for line in lines if line not in pairs[7:])
    with pytest.raises(MeasurementError, match="sweep"):
        fit.read_blocks(text)


def test_blocks_garbled_sweep_line_fails():
    with pytest.raises(MeasurementError):
        fit.read_blocks(blocks_text(extra="pair 1.6 nan\n"))


# deck

def test_deck_carries_the_footer_levels(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(fit.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    fit.run_ngspice(tmp_path, "blocks", "blocks.sp", {"fb_start": 0.731, "fb_run": 0.756})
    lines = (tmp_path / "blocks.sp").read_text().splitlines()
    assert lines.index(".param fb_run = 0.756") < lines.index(f".include {ROOT / 'model' / 'blocks.sp'}")
    assert ".param fb_start = 0.731" in lines


def test_deck_of_a_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(fit.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "Error: unknown subckt\n", ""))
    with pytest.raises(MeasurementError, match="core failed"):
        fit.run_ngspice(tmp_path, "core", "core.sp")


# core run

TAP_LAGS = {"vd": 0.0, "vd7": 0.25, "vd14": 0.5, "vd21": 0.75}


def core_case(directory, frequency=3.0e9, duty=0.5, path=200 * PS, amplitudes=None, drop=None):
    amplitudes = amplitudes or {"vd": 1.1, "vd7": 1.12, "vd14": 1.14, "vd21": 1.16}
    period = 1 / frequency
    stop = 17 * NS
    crossings = np.arange(2 * NS, stop, period)
    time = grid(stop, 2 * PS, crossings, crossings + path, crossings + path + duty * period)
    columns = {
        "time": time,
        "en": square(time, [1 * NS], []),
        "q1": square(time, [], [3.5 * NS]),
        "fb": np.where(time < 5 * NS, 0.73, 0.76),
        "r0": square(time, crossings + path, crossings + path + period / 2, high=1.6),
        "r180": square(time, crossings + path + duty * period, crossings + path + duty * period + period / 2,
                       high=1.6),
    }
    for tap, lag in TAP_LAGS.items():
        columns[tap] = amplitudes[tap] * np.sin(2 * np.pi * (frequency * (time - 2 * NS) - lag))
    if drop:
        del columns[drop]
    return write_waves(directory, columns)


def test_core_figures_by_hand(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = fit.core_figures(core_case(tmp_path, frequency=2.9e9, duty=0.45))
    assert figures["frequency"] == pytest.approx(2.9e9, rel=1e-4)
    assert figures["t_quench"] == pytest.approx(2.5 * NS, abs=1 * PS)
    assert figures["t_path"] == pytest.approx(200 * PS, abs=1 * PS)
    assert figures["duty"] == pytest.approx(45, abs=0.1)


def test_core_swing_is_the_mean_amplitude_of_the_four_taps(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = fit.core_figures(core_case(tmp_path))
    assert figures["swing"] == pytest.approx(1.13, rel=1e-3)


def test_core_footer_levels(tmp_path, monkeypatch):
    # fb_start is read as the shorts open at 3.5 ns, fb_run over the last 3 ns
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = fit.core_figures(core_case(tmp_path))
    assert figures["fb_start"] == pytest.approx(0.73)
    assert figures["fb_run"] == pytest.approx(0.76)


def test_core_duty_reads_the_reset_edge_not_the_set_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert fit.core_figures(core_case(tmp_path, duty=0.55))["duty"] == pytest.approx(55, abs=0.1)


def test_core_tap_without_a_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    amplitudes = {"vd": 1.1, "vd7": 1.1, "vd14": 0.0, "vd21": 1.1}
    with pytest.raises(MeasurementError, match="vd14"):
        fit.core_figures(core_case(tmp_path, amplitudes=amplitudes))


@pytest.mark.parametrize("column", ["en", "q1", "fb", "vd", "vd7", "vd14", "vd21", "r0", "r180"])
def test_core_missing_column_fails(tmp_path, monkeypatch, column):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        fit.core_figures(core_case(tmp_path, drop=column))


def test_core_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        fit.core_figures(core_case(tmp_path))
