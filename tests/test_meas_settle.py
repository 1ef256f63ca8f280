import numpy as np
import pytest

from cases.meas_signals import NS, run, write_waves

import settle

STOP = 3000 * NS


def rail(time, final, tau):
    return final * (1 - np.exp(-time / tau))


def settle_case(directory, tau_c=200 * NS, tau_r=100 * NS, drop=None, garble=False):
    time = np.linspace(0, STOP, 3001)
    columns = {"time": time, "railc": rail(time, 1.45, tau_c), "railr": rail(time, 1.60, tau_r)}
    if drop:
        del columns[drop]
    folder = write_waves(directory, columns)
    if garble:
        text = (folder / "waves.txt").read_text().splitlines()
        text[10] = text[10].replace("e", "x", 1)
        (folder / "waves.txt").write_text("\n".join(text) + "\n")
    return folder


@pytest.mark.parametrize("taus", [(200 * NS, 100 * NS), (100 * NS, 200 * NS)])
def test_later_rail_sets_the_figure_in_either_order(tmp_path, capsys, taus):
    status, figures, errors = run(settle, [settle_case(tmp_path, *taus), "--end-ns", 2900], capsys)
    assert status == 0, errors
    # a first-order rail enters a 1% band after ln(100) time constants
    assert figures["settle_us"] == pytest.approx(np.log(100) * 200e-9 * 1e6, rel=0.01)


def test_slow_rail_reads_twice_the_time(tmp_path, capsys):
    status, figures, errors = run(settle, [settle_case(tmp_path, 400 * NS, 100 * NS)], capsys)
    assert status == 0, errors
    assert figures["settle_us"] == pytest.approx(np.log(100) * 0.4, rel=0.02)


def test_unsettled_rail_fails(tmp_path, capsys):
    status, figures, errors = run(settle, [settle_case(tmp_path, 5000 * NS, 100 * NS)], capsys)
    assert status == 1
    assert "settle_us" not in figures


@pytest.mark.parametrize("drop", ["railc", "railr"])
def test_missing_rail_fails(tmp_path, capsys, drop):
    status, figures, errors = run(settle, [settle_case(tmp_path, drop=drop)], capsys)
    assert status == 1
    assert "lacks columns" in errors


def test_garbled_file_fails(tmp_path, capsys):
    status, figures, errors = run(settle, [settle_case(tmp_path, garble=True)], capsys)
    assert status == 1


def test_missing_folder_fails(tmp_path, capsys):
    status, figures, errors = run(settle, [tmp_path / "absent"], capsys)
    assert status == 1


def test_nominal_matches_final_value(tmp_path, capsys):
    folder = settle_case(tmp_path, 200 * NS, 100 * NS)
    status, figures, errors = run(settle, [folder, "--nominal-railc", 1.45, "--nominal-railr", 1.60], capsys)
    assert status == 0, errors
    assert figures["settle_nominal_us"] == pytest.approx(figures["settle_us"], rel=0.02)


@pytest.mark.parametrize("nominal", [("1.50", "1.60"), ("1.45", "1.55")])
def test_rail_off_its_nominal_never_settles(tmp_path, capsys, nominal):
    # either rail settling 3% away from its nominal value fails the nominal figure only
    folder = settle_case(tmp_path)
    status, figures, errors = run(settle, [folder, "--nominal-railc", nominal[0], "--nominal-railr", nominal[1]], capsys)
    assert status == 1
    assert "settle_us" in figures
    assert "settle_nominal_us" not in figures


def test_nominal_shifts_the_time(tmp_path, capsys):
    # with the nominal 0.5% above the final value, the band's lower edge moves up and the rail enters it
    # after about ln(200) time constants instead of ln(100)
    folder = settle_case(tmp_path, 200 * NS, 100 * NS)
    status, figures, errors = run(settle, [folder, "--nominal-railc", 1.45 * 1.005, "--nominal-railr", 1.60], capsys)
    assert status == 0, errors
    assert figures["settle_nominal_us"] == pytest.approx(np.log(200) * 0.2, rel=0.02)


def test_one_nominal_alone_fails(tmp_path, capsys):
    status, figures, errors = run(settle, [settle_case(tmp_path), "--nominal-railc", 1.45], capsys)
    assert status == 1
