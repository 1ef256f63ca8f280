import numpy as np
import pytest

from cases.meas_signals import NS, PS, VDD, corners, grid, run, square, write_waves

import disable_window

PERIOD = 1 / 3.0e9
READY = 17 * NS
LEAD = 2.5 * NS
GAP = 7 * NS
CYCLE = 30 * NS
STEP = 0.19 * NS
EARLIEST = -1.1 * NS
INVERTER = 0.09 * NS


def window_case(directory, places, shift=None, drop=None, first_edge=True, plan=None):
    # Each start: en rises, ready 17 ns later, en falls at ready + LEAD + its place on the grid, one
    # inverter delay late at every start alike. ph0 toggles from ready + LEAD in the first start only,
    # as a stand-in for a start cut before its first edge.
    shift = shift or {}
    en_rises, en_falls, ready_rises, ready_falls = [], [], [], []
    for number, place in enumerate(places):
        rise = 3 * NS + number * CYCLE
        en_rises.append(rise)
        ready_rises.append(rise + READY)
        fall = rise + READY + LEAD + EARLIEST + place * STEP + INVERTER + shift.get(number, 0.0)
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
    folder = write_waves(directory, columns)
    if plan is None:
        plan = f"step {STEP:.6e}\n" + "".join(f"place {place}\n" for place in places)
    if plan is not False:
        (folder / "plan.txt").write_text(plan)
    return folder


PART = [8, 0, 1, 2, 3]


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_instants_against_the_first_edge(tmp_path, capsys):
    status, figures, errors = run(disable_window, [window_case(tmp_path, PART)], capsys)
    assert status == 0, errors
    assert figures["lead_ns"] == pytest.approx(2.5, abs=0.002)
    assert figures["instants"] == 5
    assert figures["offset_min_ns"] == pytest.approx(-1.01, abs=0.002)
    assert figures["offset_max_ns"] == pytest.approx(0.51, abs=0.002)
    assert figures["placement_spread_ps"] == pytest.approx(0, abs=2)


@pytest.mark.parametrize("places", [[7, 4, 6], [7, 6, 4]])
def test_earliest_in_either_order(tmp_path, capsys, places):
    status, figures, errors = run(disable_window, [window_case(tmp_path, places)], capsys)
    assert status == 0, errors
    assert figures["instants"] == 3
    assert figures["offset_min_ns"] == pytest.approx(-1.1 + 4 * 0.19 + 0.09, abs=0.002)
    assert figures["offset_max_ns"] == pytest.approx(-1.1 + 7 * 0.19 + 0.09, abs=0.002)


@pytest.mark.parametrize("number", [1, 4])
def test_start_off_its_place_fails(tmp_path, capsys, number):
    folder = window_case(tmp_path, PART, shift={number: 50 * PS})
    status, figures, errors = run(disable_window, [folder], capsys)
    assert status == 1
    assert figures["placement_spread_ps"] == pytest.approx(50, abs=2)
    assert "apart from their plan" in errors


def test_plan_with_another_start_count_fails(tmp_path, capsys):
    plan = f"step {STEP:.6e}\n" + "".join(f"place {place}\n" for place in PART[:-1])
    status, figures, errors = run(disable_window, [window_case(tmp_path, PART, plan=plan)], capsys)
    assert status == 1
    assert "the plan has 4 starts and the record 5" in errors


@pytest.mark.parametrize("plan", [False, "", "place 8\n", "step 1.9e-10\nplace 8.5\n", "step x\nplace 8\n",
                                  "step 1.9e-10\nplaces 8\n"])
def test_missing_or_garbled_plan_fails(tmp_path, capsys, plan):
    status, figures, errors = run(disable_window, [window_case(tmp_path, PART, plan=plan)], capsys)
    assert status == 1


def test_single_start_fails(tmp_path, capsys):
    status, figures, errors = run(disable_window, [window_case(tmp_path, [8])], capsys)
    assert status == 1
    assert "at least two" in errors


def test_first_start_without_an_edge_fails(tmp_path, capsys):
    status, figures, errors = run(disable_window, [window_case(tmp_path, PART, first_edge=False)], capsys)
    assert status == 1
    assert "ph0 does not rise" in errors


def test_missing_ready_fails(tmp_path, capsys):
    status, figures, errors = run(disable_window, [window_case(tmp_path, PART, drop="ready")], capsys)
    assert status == 1
    assert "lacks columns" in errors


def test_garbled_file_fails(tmp_path, capsys):
    folder = window_case(tmp_path, PART)
    text = (folder / "waves.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "waves.txt").write_text("\n".join(text) + "\n")
    status, figures, errors = run(disable_window, [folder], capsys)
    assert status == 1
