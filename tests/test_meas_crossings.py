import pytest

import cases.meas_signals  # noqa: F401  puts meas/ on the path
import crossings

LIMITS = """\
[[spec]]
name = "gm_margin"
figure = "comp_gm.margin"
min = 1.0

[[spec]]
name = "direction"
figure = "startup.lag90_deg"
min = 45
max = 135
unit = "deg"

[[spec]]
name = "frequency"
figure = "startup.freq_ghz"
min = 2.7
max = 3.3
unit = "GHz"
corners = ["tt"]
"""


def write_run(directory, bench, corner, printed, cpu="cpu_s 3.5 0.5"):
    (directory / f"{bench}.{corner}.log").write_text(printed + "\n")
    if cpu is not None:
        (directory / f"{bench}.{corner}.time").write_text(cpu + "\n")


def run_table(directory, capsys, benches="comp_gm", corners="hot cold"):
    limits = directory / "limits.toml"
    limits.write_text(LIMITS)
    output = directory / "table.md"
    status = crossings.main([str(directory), "--limits", str(limits), "--benches", benches,
                             "--corners", corners, "--output", str(output)])
    captured = capsys.readouterr()
    rows = [line.strip("| ").split(" | ") for line in captured.out.splitlines()[2:]]
    return status, rows, captured.err


def test_known_figures(tmp_path, capsys):
    write_run(tmp_path, "comp_gm", "hot", "comp_gm hot: margin=1.861, garr_ms=29.433\nrow gm_margin, met")
    write_run(tmp_path, "comp_gm", "cold", "comp_gm cold: margin=0.93, garr_ms=12.1", cpu="cpu_s 7 1.25")
    status, rows, errors = run_table(tmp_path, capsys)
    assert status == 1
    assert "1 rows missed" in errors
    assert [row[2] for row in rows] == ["hot", "cold"]
    assert rows[0][6:9] == ["1.861", "met", "4.0 s"]
    assert rows[1][6:9] == ["0.93", "missed", "8.2 s"]
    assert rows[1][5] == "at least 1"
    assert (tmp_path / "table.md").read_text().count("\n") == 4


@pytest.mark.parametrize("printed", ["lag90_deg=88.1, lag90_deg=140.2", "lag90_deg=140.2, lag90_deg=88.1"])
def test_worst_of_repeated_figure_in_either_order(tmp_path, capsys, printed):
    write_run(tmp_path, "startup", "hot", f"startup hot: freq_ghz=2.1, {printed}")
    status, rows, errors = run_table(tmp_path, capsys, benches="startup", corners="hot")
    assert status == 1
    assert len(rows) == 1, "a row that holds at tt alone is not judged at a crossing"
    assert rows[0][6:8] == ["88.1 to 140.2", "missed"]
    assert rows[0][5] == "45 to 135 deg"


def test_all_met(tmp_path, capsys):
    write_run(tmp_path, "comp_gm", "hot", "comp_gm hot: margin=1.2")
    status, rows, errors = run_table(tmp_path, capsys, corners="hot")
    assert status == 0, errors
    assert rows[0][7] == "met"


def test_run_without_figures_gives_no_value(tmp_path, capsys):
    write_run(tmp_path, "comp_gm", "hot", "comp_gm hot: the measure x found nothing; see run.log")
    status, rows, errors = run_table(tmp_path, capsys, corners="hot")
    assert status == 1
    assert rows[0][6] == ""
    assert rows[0][7].startswith("no value: the measure x found nothing")


def test_missing_figure_gives_no_value(tmp_path, capsys):
    write_run(tmp_path, "comp_gm", "hot", "comp_gm hot: garr_ms=29.4")
    status, rows, errors = run_table(tmp_path, capsys, corners="hot")
    assert status == 1
    assert rows[0][7] == "no value"


@pytest.mark.parametrize("printed", ["comp_gm hot: margin=1.2, garr_ms", "comp_gm hot: margin=1.2.3",
                                     "comp_gm hot: margin=nan"])
def test_garbled_figures_fail(tmp_path, capsys, printed):
    write_run(tmp_path, "comp_gm", "hot", printed)
    status, rows, errors = run_table(tmp_path, capsys, corners="hot")
    assert status == 2 and not rows
    assert "cannot read the figure" in errors


@pytest.mark.parametrize("cpu", [None, "Command exited with non-zero status 1", "cpu_s 3.5"])
def test_missing_cpu_time_fails(tmp_path, capsys, cpu):
    write_run(tmp_path, "comp_gm", "hot", "comp_gm hot: margin=1.2", cpu=cpu)
    status, rows, errors = run_table(tmp_path, capsys, corners="hot")
    assert status == 2 and not rows
    assert "comp_gm.hot.time" in errors


def test_missing_log_fails(tmp_path, capsys):
    write_run(tmp_path, "comp_gm", "hot", "comp_gm hot: margin=1.2")
    status, rows, errors = run_table(tmp_path, capsys, corners="hot cold")
    assert status == 2 and not rows
    assert "comp_gm.cold.log" in errors


def test_bench_without_rows_fails(tmp_path, capsys):
    write_run(tmp_path, "duty", "hot", "duty hot: duty_min_pct=50")
    status, rows, errors = run_table(tmp_path, capsys, benches="duty", corners="hot")
    assert status == 2
    assert "duty" in errors
