import numpy as np
import pytest

from cases.meas_signals import NS, PHASES, PS, VDD, corners, grid, run, square, write_waves

import ripple

PERIOD = 1 / 3.0e9
RIPPLE = 50e6
START = 60 * NS
STOP = 130 * NS


def modulated_edges(first, spread, glitches=()):
    # The period swings by spread peak to peak at the ripple frequency; each
    # glitch lengthens the one period that starts nearest its time.
    edges = [first]
    while edges[-1] < STOP:
        moment = edges[-1]
        period = PERIOD + 0.5 * spread * np.sin(2 * np.pi * RIPPLE * moment)
        for at, extra in glitches:
            if abs(moment - at) < 0.5 * PERIOD:
                period += extra
        edges.append(moment + period)
    return np.array(edges)


def ripple_case(directory, spreads=(2 * PS, 2 * PS, 2 * PS, 2 * PS), glitches=(), drop=None):
    outputs = {}
    for k, (name, spread) in enumerate(zip(PHASES, spreads)):
        rises = modulated_edges(1 * NS + k * PERIOD / 4, spread, glitches if k == 0 else ())
        outputs[name] = (rises, rises + 0.5 * PERIOD)
    time = grid(STOP, 50 * PS, *[corners(*edges) for edges in outputs.values()])
    columns = {"time": time}
    for name, edges in outputs.items():
        columns[name] = square(time, *edges)
    if drop:
        del columns[drop]
    return write_waves(directory, columns)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("RIPPLE_START_NS", raising=False)


def test_known_spread(tmp_path, capsys):
    status, figures, errors = run(ripple, [ripple_case(tmp_path), "--start-ns", 60], capsys)
    assert status == 0, errors
    assert figures["pdev_pp_ps"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("spreads", [(3 * PS, 1 * PS, 1.5 * PS, 2 * PS), (1 * PS, 1.5 * PS, 2 * PS, 3 * PS)])
def test_worst_phase_in_either_place(tmp_path, capsys, spreads):
    status, figures, errors = run(ripple, [ripple_case(tmp_path, spreads=spreads), "--start-ns", 60], capsys)
    assert status == 0, errors
    assert figures["pdev_pp_ps"] == pytest.approx(3.0, abs=0.03)


def test_window_bounds(tmp_path, capsys, monkeypatch):
    glitches = ((START - 5 * NS, 10 * PS), (START + 35 * NS, 4 * PS), (START + 45 * NS, 20 * PS))
    case = ripple_case(tmp_path, spreads=(0, 0, 0, 0), glitches=glitches)
    monkeypatch.setenv("RIPPLE_START_NS", "60")
    status, figures, errors = run(ripple, [case], capsys)
    assert status == 0, errors
    assert figures["pdev_pp_ps"] == pytest.approx(4.0, abs=0.01)


def test_no_start(tmp_path, capsys):
    status, figures, errors = run(ripple, [ripple_case(tmp_path)], capsys)
    assert status != 0 and not figures
    assert "start" in errors


def test_window_past_record(tmp_path, capsys):
    status, figures, errors = run(ripple, [ripple_case(tmp_path), "--start-ns", 100], capsys)
    assert status != 0 and not figures
    assert "outside the record" in errors


def test_still_output(tmp_path, capsys):
    case = ripple_case(tmp_path)
    path = case / "waves.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    header = rows[0]
    column = header.index("ph180")
    for row in rows[1:]:
        row[column] = "0.0"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    status, figures, errors = run(ripple, [case, "--start-ns", 60], capsys)
    assert status != 0 and not figures
    assert "ph180" in errors


def test_missing_column(tmp_path, capsys):
    status, figures, errors = run(ripple, [ripple_case(tmp_path, drop="ph270"), "--start-ns", 60], capsys)
    assert status != 0 and not figures
    assert "ph270" in errors


def test_window_after_first_edges(tmp_path, capsys):
    # ph270, the last to start, first rises at 1 ns plus three quarters of a period
    start = 1 * NS + 0.75 * PERIOD + 59 * NS
    glitches = ((start - 5 * NS, 10 * PS), (start + 35 * NS, 4 * PS), (start + 45 * NS, 20 * PS))
    case = ripple_case(tmp_path, spreads=(0, 0, 0, 0), glitches=glitches)
    status, figures, errors = run(ripple, [case, "--after-first-edge-ns", 59], capsys)
    assert status == 0, errors
    assert figures["pdev_pp_ps"] == pytest.approx(4.0, abs=0.01)


def test_both_starts_refused(tmp_path, capsys):
    status, _, errors = run(ripple, [ripple_case(tmp_path), "--start-ns", 60, "--after-first-edge-ns", 59], capsys)
    assert status != 0
    assert "either" in errors


def test_no_first_edge(tmp_path, capsys):
    case = ripple_case(tmp_path)
    path = case / "waves.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("ph90")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    status, _, errors = run(ripple, [case, "--after-first-edge-ns", 59], capsys)
    assert status != 0
    assert "never rises" in errors
