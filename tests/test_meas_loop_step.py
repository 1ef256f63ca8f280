import numpy as np
import pytest

from cases.meas_signals import NS, PS, run, write_waves

import loop_step

FREQUENCY = 3.0e9
STEP = 40 * NS
STOP = 80 * NS


def envelope_first_order(time, before, after, tau):
    later = np.clip(time - STEP, 0, None)
    return np.where(time < STEP, before, after + (before - after) * np.exp(-later / tau))


def envelope_ringing(time, before, after, tau, overshoot):
    # an underdamped step whose first peak passes the final value by overshoot of the step
    later = np.clip(time - STEP, 0, None)
    omega = 2 * np.pi / (4 * tau)
    decay = np.log(1 / overshoot) / (np.pi / omega)
    response = 1 - np.exp(-decay * later) * (np.cos(omega * later) + decay / omega * np.sin(omega * later))
    return np.where(time < STEP, before, before + (after - before) * response)


def lines(directory, envelope, drop=None):
    time = np.arange(0, STOP, 2 * PS)
    phase = 2 * np.pi * FREQUENCY * time
    swing = envelope(time)
    columns = {"time": time, "a": 0.7 + 0.5 * swing * np.sin(phase), "b": 0.7 - 0.5 * swing * np.sin(phase)}
    if drop:
        del columns[drop]
    return write_waves(directory, columns)


def test_first_order_rise(tmp_path, capsys):
    tau = 5 * NS
    folder = lines(tmp_path, lambda t: envelope_first_order(t, 1.10, 1.155, tau))
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40], capsys)
    assert status == 0, errors
    assert figures["swing_before_v"] == pytest.approx(1.10, abs=0.002)
    assert figures["swing_after_v"] == pytest.approx(1.155, abs=0.002)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1)
    assert figures["settle_ns"] == pytest.approx(tau / NS * np.log(10), abs=0.5)


@pytest.mark.parametrize("before,after", [(1.10, 1.16), (1.16, 1.10)])
def test_overshoot_either_direction(tmp_path, capsys, before, after):
    folder = lines(tmp_path, lambda t: envelope_ringing(t, before, after, 4 * NS, 0.25))
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40], capsys)
    assert status == 0, errors
    assert figures["overshoot_pct"] == pytest.approx(25, abs=3)
    assert figures["settle_ns"] > 4


def test_band_sets_settling(tmp_path, capsys):
    tau = 4 * NS
    folder = lines(tmp_path, lambda t: envelope_first_order(t, 1.10, 1.16, tau))
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40, "--band-pct", 2], capsys)
    assert status == 0, errors
    assert figures["settle_ns"] == pytest.approx(tau / NS * np.log(50), abs=0.5)


def test_no_step_fails(tmp_path, capsys):
    folder = lines(tmp_path, lambda t: np.full_like(t, 1.15))
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40], capsys)
    assert status == 1
    assert "min-step-pct" in errors


def test_unsettled_fails(tmp_path, capsys):
    folder = lines(tmp_path, lambda t: envelope_first_order(t, 1.10, 1.16, 200 * NS))
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40, "--min-step-pct", 0.5], capsys)
    assert status == 1


def test_missing_column_fails(tmp_path, capsys):
    folder = lines(tmp_path, lambda t: envelope_first_order(t, 1.10, 1.16, 2 * NS), drop="b")
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40], capsys)
    assert status == 1
    assert "lacks columns b" in errors


def test_step_outside_record_fails(tmp_path, capsys):
    folder = lines(tmp_path, lambda t: envelope_first_order(t, 1.10, 1.16, 2 * NS))
    status, figures, errors = run(loop_step, [folder, "--step-ns", 75], capsys)
    assert status == 1


def test_cycle_noise_is_smoothed(tmp_path, capsys):
    # alternate cycles 1% apart would leave the band on their own without the moving mean
    tau = 4 * NS

    def noisy(t):
        return envelope_first_order(t, 1.10, 1.16, tau) * (1 + 0.005 * np.sign(np.sin(np.pi * FREQUENCY * t)))
    folder = lines(tmp_path, noisy)
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40], capsys)
    assert status == 0, errors
    assert figures["settle_ns"] == pytest.approx(tau / NS * np.log(10), abs=1.0)
    status, figures, errors = run(loop_step, [folder, "--step-ns", 40, "--smooth-ns", 0], capsys)
    assert status == 1
