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
