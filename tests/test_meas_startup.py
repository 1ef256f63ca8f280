import numpy as np
import pytest

from cases.meas_signals import NS, PS, VDD, corners, four_phases, grid, phase_from_edges, run, square, write_waves

import startup

FREQUENCY = 2.9e9
PERIOD = 1 / FREQUENCY
ENABLE = 2 * NS
OUTPUTS_START = 12 * NS
STOP = 30 * NS
COMMON = 0.65


def startup_case(directory, swings=(1.3, 1.1, 1.25, 1.2), ramps=(6, 7, 8, 9), lags=(0, 90, 180, 270),
                 highs=(VDD,) * 4, extra=None, drop=None, edit=None, duties=(0.5, 0.5, 0.5, 0.5), disabled=4e-3):
    outputs = four_phases(OUTPUTS_START, PERIOD, STOP, lags, duties)
    if extra:
        name, fall, rise = extra
        rises, falls = outputs[name]
        outputs[name] = (np.sort(np.append(rises, rise)), np.sort(np.append(falls, fall)))
    breakpoints = [corners(*edges) for edges in outputs.values()] + [corners([ENABLE], [])]
    time = grid(STOP, 2 * PS, *breakpoints)

    line_edges = np.arange(-PERIOD, STOP + 2 * PERIOD, PERIOD) + 0.1 * PERIOD
    phase = phase_from_edges(time, line_edges)
    columns = {"time": time, "en": square(time, [ENABLE], [])}
    columns["idd"] = np.where(time < ENABLE, disabled, 12e-3 + 10e-3 * np.cos(phase))
    for (name, shift), swing, ramp in zip((("a0", 0), ("b0", np.pi), ("a14", np.pi / 2), ("b14", 1.5 * np.pi)),
                                          swings, ramps):
        envelope = np.clip((time - ENABLE) / (ramp * NS), 0, 1)
        columns[name] = COMMON + 0.5 * swing * envelope * np.sin(phase - shift)
    for name, high in zip(outputs, highs):
        columns[name] = square(time, *outputs[name], high=high)
    if drop:
        del columns[drop]
    write_waves(directory, columns)
    if edit:
        path = directory / "waves.txt"
        lines = path.read_text().splitlines()
        lines[edit[0]] = edit[1](lines[edit[0]])
        path.write_text("\n".join(lines) + "\n")
    return directory


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_nominal_figures(tmp_path, capsys):
    status, figures, errors = run(startup, [startup_case(tmp_path)], capsys)
    assert status == 0, errors
    assert figures["swing_min_v"] == pytest.approx(1.1, abs=0.005)
    assert 0.9 * 9 <= figures["t90_max_ns"] <= 0.9 * 9 + 0.35
    assert figures["lag90_deg"] == pytest.approx(90, abs=0.5)
    assert figures["order_faults"] == 0
    assert figures["out_swing_frac"] == pytest.approx(1.0, abs=1e-3)
    assert figures["freq_ghz"] == pytest.approx(2.9, abs=1e-3)
    assert figures["idd_disabled_ma"] == pytest.approx(4.0, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(12.0, abs=0.02)
    for name in ("ph0", "ph90", "ph180", "ph270"):
        assert figures[f"duty_{name}_pct"] == pytest.approx(50, abs=0.2)


@pytest.mark.parametrize("duties", [(0.44, 0.5, 0.52, 0.57), (0.57, 0.52, 0.5, 0.44)])
def test_duty_of_each_phase_either_order(tmp_path, capsys, duties):
    status, figures, errors = run(startup, [startup_case(tmp_path, duties=duties)], capsys)
    assert status == 0, errors
    for name, duty in zip(("ph0", "ph90", "ph180", "ph270"), duties):
        assert figures[f"duty_{name}_pct"] == pytest.approx(100 * duty, abs=0.2)
    assert figures["duty_min_pct"] == pytest.approx(44, abs=0.2)
    assert figures["duty_max_pct"] == pytest.approx(57, abs=0.2)


@pytest.mark.parametrize("swings, ramps", [
    ((1.0, 1.3, 1.25, 1.2), (9, 6, 7, 8)),
    ((1.3, 1.25, 1.2, 1.0), (6, 7, 8, 9)),
])
def test_worst_line_in_either_place(tmp_path, capsys, swings, ramps):
    status, figures, errors = run(startup, [startup_case(tmp_path, swings=swings, ramps=ramps)], capsys)
    assert status == 0, errors
    assert figures["swing_min_v"] == pytest.approx(1.0, abs=0.005)
    assert 0.9 * 9 <= figures["t90_max_ns"] <= 0.9 * 9 + 0.35


def test_start_time_scales_with_ramp(tmp_path, capsys):
    status, figures, errors = run(startup, [startup_case(tmp_path, ramps=(2, 3, 4, 4.5))], capsys)
    assert status == 0, errors
    assert 0.9 * 4.5 <= figures["t90_max_ns"] <= 0.9 * 4.5 + 0.35


def test_disabled_current_apart_from_running(tmp_path, capsys):
    status, figures, errors = run(startup, [startup_case(tmp_path, disabled=9e-3)], capsys)
    assert status == 0, errors
    assert figures["idd_disabled_ma"] == pytest.approx(9.0, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(12.0, abs=0.02)


def test_reverse_rotation(tmp_path, capsys):
    status, figures, errors = run(startup, [startup_case(tmp_path, lags=(0, 270, 180, 90))], capsys)
    assert status == 0, errors
    assert figures["lag90_deg"] == pytest.approx(270, abs=0.5)
    edges = sum(int(np.count_nonzero(np.arange(OUTPUTS_START + lag / 360 * PERIOD, STOP, PERIOD) < STOP))
                for lag in (0, 270, 180, 90))
    assert figures["order_faults"] == edges - 1


def test_extra_pulse_is_one_fault(tmp_path, capsys):
    cycle = OUTPUTS_START + 10 * PERIOD
    extra = ("ph180", cycle + 0.55 * PERIOD, cycle + 0.65 * PERIOD)
    status, figures, errors = run(startup, [startup_case(tmp_path, extra=extra)], capsys)
    assert status == 0, errors
    assert figures["order_faults"] == 1


@pytest.mark.parametrize("name, faults", [("ph90", 2), ("ph180", 2), ("ph270", 1)])
def test_pulse_ahead_of_the_first_ph0_counts(tmp_path, capsys, name, faults):
    # a runt of another phase between en rising and ph0's first rising edge: ph0 is due first, so the edge
    # into the runt is out of order, and so is the edge from it back to ph0 unless the runt is ph270's
    rise = OUTPUTS_START - 0.3 * PERIOD
    extra = (name, rise + 45 * PS, rise)
    status, figures, errors = run(startup, [startup_case(tmp_path, extra=extra)], capsys)
    assert status == 0, errors
    assert figures["order_faults"] == faults


def test_first_round_without_ph0_counts(tmp_path, capsys):
    # ph0's first pulse a whole round late: the outputs open ph90, ph180, ph270, ph0
    status, figures, errors = run(startup, [startup_case(tmp_path, lags=(360, 90, 180, 270))], capsys)
    assert status == 0, errors
    assert figures["order_faults"] == 1


@pytest.mark.parametrize("highs", [(1.0, VDD, VDD, VDD), (VDD, VDD, VDD, 1.0)])
def test_weak_output_in_either_place(tmp_path, capsys, highs):
    status, figures, errors = run(startup, [startup_case(tmp_path, highs=highs)], capsys)
    assert status == 0, errors
    assert figures["out_swing_frac"] == pytest.approx(1.0 / VDD, abs=1e-3)


def test_flat_lines_fail_without_frequency(tmp_path, capsys):
    status, figures, errors = run(startup, [startup_case(tmp_path, swings=(0, 0, 0, 0))], capsys)
    assert status != 0
    assert "freq_ghz" not in figures and "t90_max_ns" not in figures and "idd_ma" not in figures
    assert "edges" in errors


def test_missing_file(tmp_path, capsys):
    status, figures, errors = run(startup, [tmp_path], capsys)
    assert status != 0 and not figures
    assert "waves.txt not found" in errors


def test_missing_column(tmp_path, capsys):
    status, figures, errors = run(startup, [startup_case(tmp_path, drop="idd")], capsys)
    assert status != 0 and not figures
    assert "idd" in errors


def test_nan_value(tmp_path, capsys):
    case = startup_case(tmp_path, edit=(500, lambda line: line.replace(line.split()[4], "nan", 1)))
    status, figures, errors = run(startup, [case], capsys)
    assert status != 0 and not figures
    assert "NaN" in errors


def test_garbled_row(tmp_path, capsys):
    status, figures, errors = run(startup, [startup_case(tmp_path, edit=(800, lambda line: line[:40]))], capsys)
    assert status != 0 and not figures


def test_missing_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    status, figures, errors = run(startup, [startup_case(tmp_path)], capsys)
    assert status != 0 and not figures
    assert "SIGNOFF_VDD" in errors
