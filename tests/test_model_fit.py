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
    figures = {"r_total": "16.8", "l_total": "6.65e-09", "c_line": "2.81e-12", "trip_v": "0.76",
               "rail_v": "1.45", "c_load": "4.2e-14"}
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


# swing

def test_swing_meets_the_loss_by_hand():
    # -G1(A) = 30 mS - k A^2 / 4 equals g_need = r c / l, so A = sqrt(4 (30 mS - g_need) / k)
    figures, sweep = fit.read_blocks(blocks_text())
    fine = np.column_stack([np.linspace(0, 1.5, 3001), -30e-3 + 40e-3 * np.linspace(0, 1.5, 3001) ** 2,
                            np.full(3001, 1.1e-12)])
    need = 16.8 * (2.81e-12 + 4.2e-14 + 1.1e-12) / 6.65e-9
    amplitude, capacitance = fit.swing(figures, fine)
    assert amplitude == pytest.approx(np.sqrt(4 * (30e-3 - need) / 40e-3), rel=1e-4)
    assert capacitance == pytest.approx(1.1e-12, rel=1e-9)
    assert sweep.shape == (len(SWEEP), 3)


def test_swing_of_a_ring_that_cannot_start_fails():
    figures, sweep = fit.read_blocks(blocks_text(g=-5e-3 + 20e-3 * SWEEP**2))
    with pytest.raises(MeasurementError, match="cannot start"):
        fit.swing(figures, sweep)


def test_swing_clips_at_the_rail():
    figures, sweep = fit.read_blocks(blocks_text(g=np.full_like(SWEEP, -30e-3), c=1e-12 + 0.2e-12 * SWEEP))
    amplitude, capacitance = fit.swing(figures, sweep)
    assert amplitude == pytest.approx(1.45)
    assert capacitance == pytest.approx(1e-12 + 0.1e-12 * 1.45, rel=1e-6)


# block run output

def test_blocks_parse():
    figures, sweep = fit.read_blocks(blocks_text())
    assert figures["l_total"] == pytest.approx(6.65e-9)
    assert sweep[3, 0] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["r_total", "l_total", "c_line", "rail_v", "c_load"])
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


# core run

def core_case(directory, frequency=3.0e9, duty=0.5, path=200 * PS, drop=None):
    period = 1 / frequency
    stop = 17 * NS
    crossings = np.arange(2 * NS, stop, period)
    time = grid(stop, 2 * PS, crossings, crossings + path, crossings + path + duty * period)
    columns = {
        "time": time,
        "en": square(time, [1 * NS], []),
        "q1": square(time, [], [3.5 * NS]),
        "vd": np.sin(2 * np.pi * frequency * (time - 2 * NS)),
        "r0": square(time, crossings + path, crossings + path + period / 2, high=1.6),
        "r180": square(time, crossings + path + duty * period, crossings + path + duty * period + period / 2,
                       high=1.6),
    }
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


def test_core_duty_reads_the_reset_edge_not_the_set_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert fit.core_figures(core_case(tmp_path, duty=0.55))["duty"] == pytest.approx(55, abs=0.1)


@pytest.mark.parametrize("column", ["en", "q1", "vd", "r0", "r180"])
def test_core_missing_column_fails(tmp_path, monkeypatch, column):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        fit.core_figures(core_case(tmp_path, drop=column))


def test_core_without_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError):
        fit.core_figures(core_case(tmp_path))
