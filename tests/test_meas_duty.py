import numpy as np
import pytest

from cases.meas_signals import NS, PS, VDD, corners, four_phases, grid, run, square, write_waves

import duty

PERIOD = 1 / 3.1e9
STOP = 12 * NS


def duty_case(directory, duties=(0.5, 0.5, 0.5, 0.5), lags=(0, 90, 180, 270), drop=None):
    outputs = four_phases(1 * NS, PERIOD, STOP, lags, duties)
    time = grid(STOP, 25 * PS, *[corners(*edges) for edges in outputs.values()])
    columns = {"time": time}
    for name, edges in outputs.items():
        columns[name] = square(time, *edges)
    if drop:
        del columns[drop]
    return write_waves(directory, columns)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


@pytest.mark.parametrize("duties", [(0.455, 0.48, 0.52, 0.54), (0.54, 0.52, 0.48, 0.455)])
def test_known_duties_in_either_order(tmp_path, capsys, duties):
    status, figures, errors = run(duty, [duty_case(tmp_path, duties=duties)], capsys)
    assert status == 0, errors
    assert figures["duty_min_pct"] == pytest.approx(45.5, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(54.0, abs=0.05)
    assert figures["lag90_deg"] == pytest.approx(90, abs=0.2)


@pytest.mark.parametrize("lag", [60, 120, 270])
def test_lag_follows_rising_edges(tmp_path, capsys, lag):
    case = duty_case(tmp_path, duties=(0.3, 0.7, 0.5, 0.5), lags=(0, lag, 180, 270))
    status, figures, errors = run(duty, [case], capsys)
    assert status == 0, errors
    assert figures["lag90_deg"] == pytest.approx(lag, abs=0.2)


def test_window_too_long(tmp_path, capsys):
    status, figures, errors = run(duty, [duty_case(tmp_path), "--window-ns", 20], capsys)
    assert status != 0 and not figures
    assert "shorter than" in errors


def test_missing_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    status, figures, errors = run(duty, [duty_case(tmp_path)], capsys)
    assert status != 0 and not figures
    assert "SIGNOFF_VDD" in errors


def test_missing_column(tmp_path, capsys):
    status, figures, errors = run(duty, [duty_case(tmp_path, drop="ph90")], capsys)
    assert status != 0 and not figures


def test_header_without_time(tmp_path, capsys):
    case = duty_case(tmp_path)
    path = case / "waves.txt"
    path.write_text(path.read_text().replace("time", "t", 1))
    status, figures, errors = run(duty, [case], capsys)
    assert status != 0 and not figures
    assert "time" in errors
