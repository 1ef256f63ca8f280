import numpy as np
import pytest

from cases.meas_signals import NS, PS, VDD, corners, grid, run, square, write_waves

import disable_window

PERIOD = 1 / 3.0e9
READY = 17 * NS
LEAD = 2.5 * NS
GAP = 7 * NS
CYCLE = 30 * NS


def window_case(directory, offsets, drop=None, first_edge=True):
    # Each start: en rises, ready 17 ns later, en falls at ready + LEAD + offset. ph0 toggles from
    # ready + LEAD in the first start only, as a stand-in for a start cut before its first edge.
    en_rises, en_falls, ready_rises, ready_falls = [], [], [], []
    for number, offset in enumerate(offsets):
        rise = 3 * NS + number * CYCLE
        en_rises.append(rise)
        ready_rises.append(rise + READY)
        fall = rise + READY + LEAD + offset
        en_falls.append(fall)
        ready_falls.append(fall + 0.2 * NS)
    stop = en_falls[-1] + GAP
    ph0_rises = np.arange(ready_rises[0] + LEAD, en_falls[0], PERIOD) if first_edge else np.array([])
    ph0_falls = ph0_rises + PERIOD / 2
    edges = [(en_rises, en_falls), (ready_rises, ready_falls), (ph0_rises, ph0_falls)]
    time = grid(stop, 10 * PS, *[corners(*pair) for pair in edges])
    columns = {"time": time}
    for name, pair in zip(("en", "ready", "ph0"), edges):
        columns[name] = square(time, *pair)
    if drop:
        del columns[drop]
    return write_waves(directory, columns)


def nine(first=0.4 * NS, earliest=-1.1 * NS, step=0.19 * NS):
    return [first] + [earliest + k * step for k in range(8)]


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))




def test_instants_against_the_first_edge(tmp_path, capsys):
    status, figures, errors = run(disable_window, [window_case(tmp_path, nine())], capsys)
    assert status == 0, errors
    assert figures["lead_ns"] == pytest.approx(2.5, abs=0.002)
    assert figures["instants"] == 9
    assert figures["offset_min_ns"] == pytest.approx(-1.1, abs=0.002)
    assert figures["offset_max_ns"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("offsets", [[0.4 * NS, -1.1 * NS, -0.2 * NS], [0.4 * NS, -0.2 * NS, -1.1 * NS]])
def test_earliest_in_either_order(tmp_path, capsys, offsets):
    status, figures, errors = run(disable_window, [window_case(tmp_path, offsets)], capsys)
    assert status == 0, errors
    assert figures["instants"] == 3
    assert figures["offset_min_ns"] == pytest.approx(-1.1, abs=0.002)
    assert figures["offset_max_ns"] == pytest.approx(0.4, abs=0.002)


def test_single_start_fails(tmp_path, capsys):
    status, figures, errors = run(disable_window, [window_case(tmp_path, [0.4 * NS])], capsys)
    assert status == 1
    assert "at least two" in errors


def test_first_start_without_an_edge_fails(tmp_path, capsys):
    folder = window_case(tmp_path, nine(), first_edge=False)
    status, figures, errors = run(disable_window, [folder], capsys)
    assert status == 1
    assert "ph0 does not rise" in errors


def test_missing_ready_fails(tmp_path, capsys):
    status, figures, errors = run(disable_window, [window_case(tmp_path, nine(), drop="ready")], capsys)
    assert status == 1
    assert "lacks columns" in errors


def test_garbled_file_fails(tmp_path, capsys):
    folder = window_case(tmp_path, nine())
    text = (folder / "waves.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "waves.txt").write_text("\n".join(text) + "\n")
    status, figures, errors = run(disable_window, [folder], capsys)
    assert status == 1
