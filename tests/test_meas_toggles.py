import numpy as np
import pytest

from cases.meas_signals import NS, PHASES, PS, VDD, corners, grid, run, square, write_waves

import toggles

PERIOD = 1 / 3.0e9
ENABLED = ((3 * NS, 33 * NS), (35 * NS, 65 * NS), (85 * NS, 115 * NS))
STOP = 115 * NS
OPENS = 12.05 * NS


def enabled_outputs(lags):
    # Outputs open OPENS after en rises and the last pulse before en falls
    # finishes after it, as the clock gates do.
    outputs = {name: ([], []) for name in PHASES}
    for (rise, fall), lag in zip(ENABLED, lags):
        for name, offset in zip(PHASES, (0, lag, 180, 180 + lag)):
            starts = np.arange(rise + OPENS + offset / 360 * PERIOD, fall, PERIOD)
            outputs[name][0].extend(starts)
            outputs[name][1].extend(starts + 0.5 * PERIOD)
    return {name: (np.array(r), np.array(f)) for name, (r, f) in outputs.items()}


def toggles_case(directory, lags=(90, 90, 90), glitch=None, quiet_column=None, drop=None):
    outputs = enabled_outputs(lags)
    if glitch:
        name, at = glitch
        rises, falls = outputs[name]
        outputs[name] = (np.append(rises, at), np.append(falls, at + 0.2 * NS))
    enable = ([rise for rise, _ in ENABLED], [fall for _, fall in ENABLED[:-1]])
    time = grid(STOP, 50 * PS, corners(*enable), *[corners(*edges) for edges in outputs.values()])
    columns = {"time": time, "en": square(time, *enable)}
    for name, edges in outputs.items():
        columns[name] = square(time, *edges)
    if quiet_column is not None:
        columns["quiet"] = quiet_column(time, columns["en"])
    if drop:
        del columns[drop]
    return write_waves(directory, columns), outputs


def trailing_falls(outputs):
    ends = [fall for _, fall in ENABLED[:-1]]
    return sum(int(np.count_nonzero((falls > end) & (falls < end + PERIOD)))
               for _, falls in outputs.values() for end in ends)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_quiet_between_enables(tmp_path, capsys):
    case, _ = toggles_case(tmp_path)
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5], capsys)
    assert status == 0, errors
    assert figures["toggles"] == 0
    assert figures["lag90_deg"] == pytest.approx(90, abs=0.2)
    assert {name for name in figures if name.startswith("lag90_enable")} == {
        "lag90_enable1_deg", "lag90_enable2_deg", "lag90_enable3_deg"}


def test_glitch_while_disabled(tmp_path, capsys):
    case, _ = toggles_case(tmp_path, glitch=("ph270", 75 * NS))
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5], capsys)
    assert status == 0, errors
    assert figures["toggles"] == 2


def test_settle_time_counts(tmp_path, capsys):
    case, outputs = toggles_case(tmp_path)
    expected = trailing_falls(outputs)
    assert expected > 0
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0, "--no-lag"], capsys)
    assert status == 0, errors
    assert figures["toggles"] == expected
    assert "lag90_deg" not in figures


def test_explicit_windows(tmp_path, capsys):
    case, _ = toggles_case(tmp_path, glitch=("ph0", 8 * NS))
    status, figures, errors = run(toggles, [case, "--quiet", ":10", "--quiet", "70:80", "--no-lag"], capsys)
    assert status == 0, errors
    assert figures["toggles"] == 2
    status, figures, errors = run(toggles, [case, "--quiet", "10:14.9", "--no-lag"], capsys)
    assert status == 0, errors
    assert figures["toggles"] == 0


def test_quiet_column(tmp_path, capsys):
    case, outputs = toggles_case(tmp_path, glitch=("ph90", 34 * NS),
                                 quiet_column=lambda time, en: (en < 0.5 * VDD).astype(float))
    status, figures, errors = run(toggles, [case, "--no-lag"], capsys)
    assert status == 0, errors
    assert figures["toggles"] == 2 + trailing_falls(outputs)


def test_garbled_quiet_column(tmp_path, capsys):
    case, _ = toggles_case(tmp_path, quiet_column=lambda time, en: en / VDD)
    status, figures, errors = run(toggles, [case, "--no-lag"], capsys)
    assert status != 0 and "toggles" not in figures
    assert "quiet" in errors


@pytest.mark.parametrize("lags, worst", [
    ((90, 100, 130), 130), ((130, 100, 90), 130), ((95, 40, 120), 40), ((90, 270, 80), 270), ((350, 200, 90), 200),
])
def test_worst_lag_in_any_place(tmp_path, capsys, lags, worst):
    case, _ = toggles_case(tmp_path, lags=lags)
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5], capsys)
    assert status == 0, errors
    assert figures["lag90_deg"] == pytest.approx(worst, abs=0.2)
    for number, lag in enumerate(lags, start=1):
        assert figures[f"lag90_enable{number}_deg"] == pytest.approx(lag, abs=0.2)


def test_no_quiet_source(tmp_path, capsys):
    case, _ = toggles_case(tmp_path)
    status, figures, errors = run(toggles, [case], capsys)
    assert status != 0 and "toggles" not in figures
    assert "no quiet window" in errors


def test_bad_window_text(tmp_path, capsys):
    case, _ = toggles_case(tmp_path)
    status, figures, errors = run(toggles, [case, "--quiet", "20-30", "--no-lag"], capsys)
    assert status != 0 and "toggles" not in figures


def test_missing_enable(tmp_path, capsys):
    case, _ = toggles_case(tmp_path, drop="en")
    status, figures, errors = run(toggles, [case, "--quiet", "0:3"], capsys)
    assert status != 0 and not figures
    assert "en" in errors


def test_span_shorter_than_window(tmp_path, capsys):
    case, _ = toggles_case(tmp_path)
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--window-ns", 40], capsys)
    assert status != 0 and "lag90_deg" not in figures
    assert "window" in errors


def test_help_names_the_interface(capsys):
    with pytest.raises(SystemExit) as leaving:
        toggles.main(["--help"])
    assert leaving.value.code == 0
    text = capsys.readouterr().out
    for option in ("--quiet", "--quiet-en-low", "--no-lag", "--window-ns", "quiet"):
        assert option in text


def last_edge_after(outputs, start, stop):
    edges = np.concatenate([np.concatenate(edges) for edges in outputs.values()])
    return edges[(edges > start) & (edges < stop)].max() - start


def test_latency_of_the_long_disable(tmp_path, capsys):
    case, outputs = toggles_case(tmp_path)
    expected = last_edge_after(outputs, 65 * NS, 85 * NS)
    assert 0 < expected < PERIOD
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--latency-span", 10], capsys)
    assert status == 0, errors
    assert figures["latency_ns"] == pytest.approx(expected / NS, abs=0.01)


def test_late_pulse_sets_the_latency(tmp_path, capsys):
    case, _ = toggles_case(tmp_path, glitch=("ph90", 67 * NS))
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 3, "--latency-span", 10], capsys)
    assert status == 0, errors
    assert figures["latency_ns"] == pytest.approx(2.2, abs=0.01)
    assert figures["toggles"] == 0


@pytest.mark.parametrize("late, worst", [(33.5, 0.7), (65.9, 1.1)])
def test_worst_latency_in_either_disable(tmp_path, capsys, late, worst):
    case, _ = toggles_case(tmp_path, glitch=("ph180", late * NS))
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--latency-span", 1.5], capsys)
    assert status == 0, errors
    assert figures["latency_ns"] == pytest.approx(worst, abs=0.01)


def test_no_disable_long_enough(tmp_path, capsys):
    case, _ = toggles_case(tmp_path)
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--latency-span", 25], capsys)
    assert status == 1
    assert "latency_ns" not in figures
    assert "never low" in errors


def test_still_outputs_give_no_latency(tmp_path, capsys):
    folder, _ = toggles_case(tmp_path)
    text = (folder / "waves.txt").read_text().splitlines()
    header = text[0].split()
    rows = [line.split() for line in text[1:]]
    for name in PHASES:
        column = header.index(name)
        for row in rows:
            row[column] = str(VDD)
    (folder / "waves.txt").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    status, figures, errors = run(toggles, [folder, "--quiet-en-low", 3, "--latency-span", 10, "--no-lag"], capsys)
    assert status == 1
    assert "latency_ns" not in figures
    assert "already still" in errors


def test_order_in_every_span(tmp_path, capsys):
    case, _ = toggles_case(tmp_path)
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--order"], capsys)
    assert status == 0, errors
    assert figures["order_faults"] == 0


@pytest.mark.parametrize("lags", [(270, 90, 90), (90, 90, 270)])
def test_order_fault_in_either_span(tmp_path, capsys, lags):
    case, _ = toggles_case(tmp_path, lags=lags)
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--order"], capsys)
    assert status == 0, errors
    assert figures["order_faults"] > 0


def test_extra_first_pulse_is_an_order_fault(tmp_path, capsys):
    case, _ = toggles_case(tmp_path, glitch=("ph0", ENABLED[1][0] + OPENS + 0.2 * PERIOD))
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--order"], capsys)
    assert status == 0, errors
    assert figures["order_faults"] >= 1


@pytest.mark.parametrize("span", [0, 1])
def test_pulse_ahead_of_ph0_at_a_start_counts(tmp_path, capsys, span):
    # a ph90 runt after en rises and before ph0's first pulse of the span, at the first start as well as at
    # a later one: the edge into the runt and the edge from it back to ph0 are both out of order
    case, _ = toggles_case(tmp_path, glitch=("ph90", ENABLED[span][0] + OPENS - 3 * PERIOD))
    status, figures, errors = run(toggles, [case, "--quiet-en-low", 0.5, "--order"], capsys)
    assert status == 0, errors
    assert figures["order_faults"] == 2


def test_order_needs_enable(tmp_path, capsys):
    case, _ = toggles_case(tmp_path, drop="en")
    status, figures, errors = run(toggles, [case, "--quiet", "0:3", "--order", "--no-lag"], capsys)
    assert status != 0
    assert "order_faults" not in figures
    assert "lacks columns en" in errors


REENABLE = ["--quiet-en-low", 4.5, "--latency-span", 10, "--order"]


def rises_in_order(outputs):
    times = np.concatenate([outputs[name][0] for name in PHASES])
    names = np.concatenate([np.full(outputs[name][0].size, name) for name in PHASES])
    order = np.argsort(times, kind="stable")
    return times[order], names[order]


def test_clean_disable_and_restart(tmp_path, capsys):
    case, outputs = toggles_case(tmp_path)
    times, names = rises_in_order(outputs)
    for fall in [fall for _, fall in ENABLED[:-1]]:
        assert names[times < fall][-4:].tolist() == list(PHASES)
        assert names[times > fall][0] == "ph0"
    status, figures, errors = run(toggles, [case, *REENABLE], capsys)
    assert status == 0, errors
    assert figures["order_faults"] == 0


@pytest.mark.parametrize("disable", [0, 1])
def test_extra_ph270_after_a_disable(tmp_path, capsys, disable):
    # one more ph270 pulse a period after the last ph180 pulse, once en has fallen, so the rising
    # edges read ph180, ph270, ph270 and then ph0 at the restart, which is one fault
    fall = ENABLED[disable][1]
    rises = enabled_outputs((90, 90, 90))["ph180"][0]
    extra = rises[rises < fall][-1] + 1.25 * PERIOD
    assert extra > fall
    case, _ = toggles_case(tmp_path, glitch=("ph270", extra))
    status, figures, errors = run(toggles, [case, *REENABLE], capsys)
    assert status == 0, errors
    assert figures["order_faults"] == 1


def rewrite_column(folder, name, change):
    text = (folder / "waves.txt").read_text().splitlines()
    column = text[0].split().index(name)
    rows = [line.split() for line in text[1:]]
    for number, row in enumerate(rows):
        row[column] = change(number, row[column])
    (folder / "waves.txt").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("fault, message", [
    ("missing", "lacks columns ph180"),
    ("garbled", "does not parse"),
    ("still", "ph0 never rises"),
])
def test_order_input_must_be_whole(tmp_path, capsys, fault, message):
    case, _ = toggles_case(tmp_path, drop="ph180" if fault == "missing" else None)
    if fault == "garbled":
        rewrite_column(case, "ph90", lambda number, value: value + "x" if number == 100 else value)
    if fault == "still":
        rewrite_column(case, "ph0", lambda number, value: "0")
    status, figures, errors = run(toggles, [case, *REENABLE, "--no-lag"], capsys)
    assert status != 0
    assert "order_faults" not in figures
    assert message in errors
