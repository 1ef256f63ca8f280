import numpy as np
import pytest

from cases.meas_signals import NS, PS, VDD, corners, four_phases, grid, run, square, write_waves

import pulses

PERIOD = 1 / 3.0e9
STOP = 10 * NS


def pulses_case(directory, runt=None, drop=None):
    outputs = four_phases(1 * NS, PERIOD, STOP)
    if runt is not None:
        name, start, width = runt
        rises, falls = outputs[name]
        keep = (rises < start - PERIOD) | (rises > start + PERIOD)
        falls_keep = (falls < start - PERIOD) | (falls > start + PERIOD)
        outputs[name] = (np.sort(np.append(rises[keep], start)), np.sort(np.append(falls[falls_keep], start + width)))
    time = grid(STOP, 10 * PS, *[corners(*edges) for edges in outputs.values()])
    columns = {"time": time}
    for name, edges in outputs.items():
        columns[name] = square(time, *edges)
    if drop:
        del columns[drop]
    return write_waves(directory, columns)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_clean_clocks_give_half_a_period(tmp_path, capsys):
    status, figures, errors = run(pulses, [pulses_case(tmp_path)], capsys)
    assert status == 0, errors
    assert figures["min_pulse_ps"] == pytest.approx(PERIOD / 2 * 1e12, rel=0.01)


@pytest.mark.parametrize("name", ["ph0", "ph270"])
def test_runt_on_first_or_last_phase(tmp_path, capsys, name):
    status, figures, errors = run(pulses, [pulses_case(tmp_path, runt=(name, 5 * NS, 40 * PS))], capsys)
    assert status == 0, errors
    assert figures["min_pulse_ps"] == pytest.approx(40, abs=2)


def test_missing_phase_fails(tmp_path, capsys):
    status, figures, errors = run(pulses, [pulses_case(tmp_path, drop="ph90")], capsys)
    assert status == 1
    assert "min_pulse_ps" not in figures


def test_still_output_fails(tmp_path, capsys):
    folder = pulses_case(tmp_path)
    text = (folder / "waves.txt").read_text().splitlines()
    header = text[0].split()
    column = header.index("ph180")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.0"
    (folder / "waves.txt").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    status, figures, errors = run(pulses, [folder], capsys)
    assert status == 1
    assert "too few" in errors


def test_unset_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    status, figures, errors = run(pulses, [pulses_case(tmp_path)], capsys)
    assert status == 1
