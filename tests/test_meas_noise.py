import math

import pytest

from cases.meas_signals import run

import noise

KELVIN = 298.15
FOUR_KT = 4 * 1.380649e-23 * KELVIN

# a tank of 4 pF and 100 ohm parallel loss (16 ohm, 6.4 nH), with the line's port noise exactly thermal
TANK = {
    "rtot_ohm": 16.0,
    "ltot_nh": 6.4,
    "cline_pf": 3.0,
    "carr_pf": 1.0,
    "array_noise_pa": 20.0,
    "line_port_g_ms": 4.0,
    "line_port_noise_pa": math.sqrt(FOUR_KT * 4e-3) * 1e12,
    "rx_noise_mv": 3.0,
    "rx_gain": 1.5,
}
ARGUMENTS = ["--corner", "tt", "--swing-v", "1.0", "--freq-ghz", "3.0"]


def write_figures(directory, values, extra=""):
    directory.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value:.9g}" for name, value in values.items()]
    (directory / "noise.txt").write_text("\n".join(lines) + "\n" + extra)
    return directory


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_known_tank(tmp_path, capsys):
    status, figures, errors = run(noise, [write_figures(tmp_path, TANK)] + ARGUMENTS, capsys)
    assert status == 0, errors
    assert figures["r_parallel_ohm"] == pytest.approx(100.0)
    assert figures["line_noise_pa"] == pytest.approx(math.sqrt(FOUR_KT / 100) * 1e12, rel=1e-5)
    assert figures["line_port_ratio"] == pytest.approx(1.0, abs=1e-6)

    # Leeson's form with the same noise factor, signal power V0^2 / (2 R_p) and Q = 2 pi f L / R
    factor = figures["noise_factor"]
    power = 1.0 ** 2 / (2 * 100.0)
    quality = 2 * math.pi * 3e9 * 6.4e-9 / 16.0
    leeson = 10 * math.log10(2 * factor * FOUR_KT / 4 / power * (3e9 / (2 * quality * 1e6)) ** 2)
    assert figures["phase_noise_dbc_hz"] == pytest.approx(leeson, abs=0.01)
    assert figures["phase_noise_dbc_hz"] == pytest.approx(-126.51, abs=0.01)

    # 3 mV over a gain of 1.5 against pi * 3 GHz * 2 V
    assert figures["rx_input_noise_mv"] == pytest.approx(2.0)
    assert figures["slope_mv_ps"] == pytest.approx(18.8496, rel=1e-5)
    assert figures["rx_jitter_fs"] == pytest.approx(106.103, rel=1e-5)


def test_more_array_noise_reads_worse(tmp_path, capsys):
    quiet = run(noise, [write_figures(tmp_path / "quiet", TANK)] + ARGUMENTS, capsys)[1]
    loud = run(noise, [write_figures(tmp_path / "loud", dict(TANK, array_noise_pa=40.0))] + ARGUMENTS, capsys)[1]
    assert loud["phase_noise_dbc_hz"] > quiet["phase_noise_dbc_hz"]


def test_noiseless_line_fails(tmp_path, capsys):
    values = dict(TANK, line_port_noise_pa=TANK["line_port_noise_pa"] / 10)
    status, figures, errors = run(noise, [write_figures(tmp_path, values)] + ARGUMENTS, capsys)
    assert status == 1
    assert "phase_noise_dbc_hz" not in figures
    assert "thermal" in errors


def test_missing_figure_fails(tmp_path, capsys):
    values = {name: value for name, value in TANK.items() if name != "carr_pf"}
    status, figures, errors = run(noise, [write_figures(tmp_path, values)] + ARGUMENTS, capsys)
    assert status == 1
    assert "lacks carr_pf" in errors


def test_garbled_figure_fails(tmp_path, capsys):
    status, figures, errors = run(noise, [write_figures(tmp_path, TANK, "rx_gain_peak = \n")] + ARGUMENTS, capsys)
    assert status == 1
    assert "not a number" in errors


def test_missing_file_fails(tmp_path, capsys):
    status, figures, errors = run(noise, [tmp_path] + ARGUMENTS, capsys)
    assert status == 1
    assert "not found" in errors


def test_other_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    status, figures, errors = run(noise, [write_figures(tmp_path, TANK)] + ARGUMENTS, capsys)
    assert status == 1
    assert "ss_cold" in errors
