import numpy as np
import pytest

from cases.meas_signals import NS, PS, grid, phase_from_edges, run, write_waves

import vdd_step

LOW, HIGH = 1.71, 1.89
STEP_UP, STEP_DOWN, STOP = 100 * NS, 250 * NS, 400 * NS
MIDDLE = 50 * PS


def edges_from(segments, stop):
    # Each segment runs for a whole number of cycles (an int) or until its
    # first edge at or past a time.
    edges = [0.0]
    for limit, frequency in segments:
        if isinstance(limit, int):
            for _ in range(limit):
                edges.append(edges[-1] + 1 / frequency)
        else:
            while edges[-1] < limit:
                edges.append(edges[-1] + 1 / frequency)
    while edges[-1] < stop + 1 * NS:
        edges.append(edges[-1] + 1 / segments[-1][1])
    return np.array(edges)


def supply(time, ringing=False):
    level = np.interp(time, [0, STEP_UP, STEP_UP + 100 * PS, STEP_DOWN, STEP_DOWN + 100 * PS],
                      [LOW, LOW, HIGH, HIGH, LOW])
    if ringing:
        for moment, sign in ((STEP_UP, 1), (STEP_DOWN, -1)):
            after = np.clip(time - moment - 100 * PS, 0, None)
            level += sign * 0.05 * np.sin(2 * np.pi * after / (2 * NS)) * np.exp(-after / (3 * NS)) * (after > 0)
    return level


def step_case(directory, before, after_up, after_down, ringing=False, drop=None, stop=STOP):
    # Each step is followed by 50 ns at a far-off frequency and each window by
    # another, so a window that starts too early or runs too long reads wrong.
    # The supply crosses its middle MIDDLE after each step starts.
    segments = [(STEP_UP, before), (STEP_UP + 50 * NS + MIDDLE, 2.2e9), (10, after_up[0]), (10, after_up[1]),
                (STEP_DOWN, 4.0e9), (STEP_DOWN + 50 * NS + MIDDLE, 2.2e9), (10, after_down[0]),
                (10, after_down[1]), (stop, 4.0e9)]
    edges = edges_from(segments, stop)
    time = grid(stop, 5 * PS, edges)
    difference = np.sin(phase_from_edges(time, edges))
    columns = {"time": time, "vdd": supply(time, ringing), "a0": 0.65 + 0.5 * difference, "b0": 0.65 - 0.5 * difference}
    if drop:
        del columns[drop]
    return write_waves(directory, columns)


def twenty(first, second):
    return 20 / (10 / first + 10 / second) / 1e9


def test_known_frequencies(tmp_path, capsys):
    case = step_case(tmp_path, 3.0e9, (3.0e9, 3.1e9), (3.05e9, 3.05e9))
    status, figures, errors = run(vdd_step, [case], capsys)
    assert status == 0, errors
    assert figures["freq_before_ghz"] == pytest.approx(3.0, abs=1e-4)
    assert figures["freq_step1_rise_ghz"] == pytest.approx(twenty(3.0e9, 3.1e9), abs=1e-4)
    assert figures["freq_step2_fall_ghz"] == pytest.approx(3.05, abs=1e-4)
    up = twenty(3.0e9, 3.1e9)
    expected = max(abs(up - 3.0) / (0.5 * (up + 3.0)), abs(3.05 - up) / (0.5 * (3.05 + up))) * 100
    assert figures["shift_pct"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("before, up, down, expected", [
    (3.0e9, 3.06e9, 3.04e9, 100 * 0.06 / 3.03),
    (3.0e9, 3.01e9, 3.05e9, 100 * 0.04 / 3.03),
])
def test_largest_change_in_either_place(tmp_path, capsys, before, up, down, expected):
    status, figures, errors = run(vdd_step, [step_case(tmp_path, before, (up, up), (down, down))], capsys)
    assert status == 0, errors
    assert figures["shift_pct"] == pytest.approx(expected, rel=1e-3)


def test_ringing_supply_gives_two_steps(tmp_path, capsys):
    case = step_case(tmp_path, 3.0e9, (3.03e9, 3.03e9), (3.0e9, 3.0e9), ringing=True)
    status, figures, errors = run(vdd_step, [case], capsys)
    assert status == 0, errors
    assert set(figures) == {"freq_before_ghz", "freq_step1_rise_ghz", "freq_step2_fall_ghz", "shift_pct"}
    assert figures["shift_pct"] == pytest.approx(100 * 0.03 / 3.015, rel=1e-3)


def test_too_few_cycles_after_step(tmp_path, capsys):
    case = step_case(tmp_path, 3.0e9, (3.0e9, 3.0e9), (3.0e9, 3.0e9), stop=STEP_DOWN + 55 * NS)
    status, figures, errors = run(vdd_step, [case], capsys)
    assert status != 0
    assert "shift_pct" not in figures and "freq_step2_fall_ghz" not in figures
    assert "cycles" in errors


def test_no_step(tmp_path, capsys):
    time = grid(200 * NS, 5 * PS)
    difference = np.sin(2 * np.pi * 3e9 * time)
    write_waves(tmp_path, {"time": time, "vdd": np.full_like(time, 1.8), "a0": difference, "b0": -difference})
    status, figures, errors = run(vdd_step, [tmp_path], capsys)
    assert status != 0 and not figures
    assert "never steps" in errors


def test_missing_column(tmp_path, capsys):
    status, figures, errors = run(vdd_step, [step_case(tmp_path, 3e9, (3e9, 3e9), (3e9, 3e9), drop="vdd")], capsys)
    assert status != 0 and not figures
    assert "vdd" in errors


def test_garbled_file(tmp_path, capsys):
    (tmp_path / "waves.txt").write_text(" time vdd a0 b0\n 0 1.71 0.1 0.2\n 1e-9 1.71 zero 0.2\n")
    status, figures, errors = run(vdd_step, [tmp_path], capsys)
    assert status != 0 and not figures
