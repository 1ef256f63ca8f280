import numpy as np
import pytest

from cases.meas_signals import NS, PS, VDD, corners, grid, run, square, write_waves

import reenable_core

FREQUENCY = 3.0e9
PERIOD = 1 / FREQUENCY
FIRST = 2 * NS
SPAN = 10 * NS
OFF = 2 * NS
COUNT = 8
COMMON = 0.65
SWING = 1.3
OPEN = 1 * NS
GROWTH = 0.5 * NS
DELAY = 0.5 * NS


def disable_times(count=COUNT):
    # each disable falls a further eighth of a period into tap 0's wave
    return np.array([FIRST + SPAN * (k + 1) + (k % 8) / 8 * PERIOD for k in range(count)])


def reenable_case(directory, lags=(90,) * COUNT, falls=None, dead=None, drop=None, garble=False, residual=None):
    falls = disable_times() if falls is None else np.asarray(falls)
    rises = np.concatenate(([FIRST], falls + OFF))
    stop = rises[-1] + SPAN
    time = grid(stop, 4 * PS, corners(rises, falls), corners(falls + DELAY, rises[1:] + OPEN))

    # tap 0 runs steadily and tap 14 takes each span's lag; the shorts close DELAY after each
    # fall of en and open OPEN after it rises, and the wave comes back GROWTH after that
    phase = 2 * np.pi * FREQUENCY * time
    span_of = np.searchsorted(rises, time, side="right") - 1
    span_lag = np.radians(np.concatenate(([90.0], lags)))[np.clip(span_of, 0, None)]
    amplitude = np.where(span_of >= 0, 0.5 * SWING, 0.0)
    if dead is not None:
        amplitude[span_of == dead] = 0.0
    shorted = np.zeros(time.size, dtype=bool)
    for fall, rise in zip(falls, rises[1:]):
        shorted |= (time >= fall + DELAY) & (time < rise + OPEN + GROWTH)
    amplitude[shorted] = 0.0
    if residual is not None:
        number, volts = residual
        near = (time > rises[number] + OPEN - 0.5 * PERIOD) & (time < rises[number] + OPEN)
        amplitude[near] = volts
    columns = {"time": time, "en": square(time, rises, falls, high=VDD)}
    columns["q1"] = square(time, falls + DELAY, rises[1:] + OPEN, high=VDD)
    columns["a0"] = COMMON + 0.5 * amplitude * np.sin(phase)
    columns["b0"] = COMMON - 0.5 * amplitude * np.sin(phase)
    columns["a14"] = COMMON + 0.5 * amplitude * np.sin(phase - span_lag)
    columns["b14"] = COMMON - 0.5 * amplitude * np.sin(phase - span_lag)
    if drop:
        del columns[drop]
    write_waves(directory, columns)
    if garble:
        path = directory / "waves.txt"
        lines = path.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return directory


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_forward_after_every_reenable(tmp_path, capsys):
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path)], capsys)
    assert status == 0, errors
    for number in range(1, COUNT + 1):
        assert figures[f"lag{number}_deg"] == pytest.approx(90, abs=1)
        assert figures[f"phase{number}_deg"] == pytest.approx(45 * (number - 1), abs=1)
    assert figures["gap_max_deg"] == pytest.approx(45, abs=1)
    assert figures["lag_min_deg"] == pytest.approx(90, abs=1)
    assert figures["lag_max_deg"] == pytest.approx(90, abs=1)
    assert figures["residual_mv"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("number", [1, COUNT])
def test_residual_in_either_place(tmp_path, capsys, number):
    case = reenable_case(tmp_path, residual=(number, 0.04))
    status, figures, errors = run(reenable_core, [case], capsys)
    assert status == 0, errors
    assert figures["residual_mv"] == pytest.approx(40, abs=1)


@pytest.mark.parametrize("worst", [0, COUNT - 1])
def test_reverse_in_either_place(tmp_path, capsys, worst):
    lags = [90.0] * COUNT
    lags[worst] = 270.0
    lags[COUNT - 1 - worst] = 60.0
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path, lags=lags)], capsys)
    assert status == 0, errors
    assert figures[f"lag{worst + 1}_deg"] == pytest.approx(270, abs=1)
    assert figures["lag_max_deg"] == pytest.approx(270, abs=1)
    assert figures["lag_min_deg"] == pytest.approx(60, abs=1)


def test_bunched_disables_show_a_wide_gap(tmp_path, capsys):
    falls = FIRST + SPAN * np.arange(1, COUNT + 1)
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path, falls=falls)], capsys)
    assert status == 0, errors
    assert figures["gap_max_deg"] == pytest.approx(360, abs=1)


def test_dead_span_fails(tmp_path, capsys):
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path, dead=4)], capsys)
    assert status == 1
    assert "lag4_deg" not in figures
    assert "lag_min_deg" not in figures and "lag_max_deg" not in figures
    assert "lag4_deg" in errors
    assert "residual_mv" in figures


def test_quench_that_never_opens_fails(tmp_path, capsys):
    case = reenable_case(tmp_path)
    path = case / "waves.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("q1")
    stop = float(lines[-1].split()[0])
    kept = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        if float(values[0]) > stop - SPAN - OFF:
            values[column] = f"{VDD:.8e}"
        kept.append(" " + " ".join(values))
    path.write_text("\n".join(kept) + "\n")
    status, figures, errors = run(reenable_core, [case], capsys)
    assert status == 1
    assert "residual_mv" not in figures
    assert "q1 does not fall" in errors


def test_missing_disable_fails(tmp_path, capsys):
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path, falls=disable_times(7))], capsys)
    assert status == 1
    assert not figures
    assert "7 times" in errors


def test_short_span_fails(tmp_path, capsys):
    falls = disable_times()
    falls[3] = falls[2] + OFF + 1 * NS
    falls[4:] += 20 * NS
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path, falls=falls)], capsys)
    assert status == 1
    assert "lag3_deg" in errors
    assert "lag_max_deg" not in figures


def test_missing_column_fails(tmp_path, capsys):
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path, drop="b14")], capsys)
    assert status == 1
    assert not figures
    assert "b14" in errors


def test_garbled_file_fails(tmp_path, capsys):
    status, figures, errors = run(reenable_core, [reenable_case(tmp_path, garble=True)], capsys)
    assert status == 1
    assert not figures


def test_missing_folder_fails(tmp_path, capsys):
    status, figures, errors = run(reenable_core, [tmp_path / "absent"], capsys)
    assert status == 1
    assert not figures
