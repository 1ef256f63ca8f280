import json
import shutil
from pathlib import Path

import pytest

from cases.meas_signals import run

import flow_figures

CASES = Path(__file__).parent / "cases" / "flow"
RUN = Path("sky130hd") / "sequencer" / "base"
ITEM = """\
  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>sequencer</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (10.2,20.1;10.2,20.5)|(10.3,20.5;10.3,20.1)</value>
   </values>
  </item>
"""


def flow_case(directory, slacks=None, route=None, finish=None, drc_items=0, drop=None):
    reports = directory / "reports" / RUN
    logs = directory / "logs" / RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "6_corner_slack.rpt", reports)
    if slacks is not None:
        (reports / "6_corner_slack.rpt").write_text(slacks)
    drc = (CASES / "6_drc.lyrdb").read_text()
    (reports / "6_drc.lyrdb").write_text(drc.replace(" <items>\n", " <items>\n" + ITEM * drc_items))
    for name, changes in (("5_2_route.json", route), ("6_report.json", finish)):
        metrics = json.loads((CASES / name).read_text())
        metrics.update(changes or {})
        (logs / name).write_text(json.dumps(metrics))
    if drop:
        (directory / drop).unlink()
    return directory


def test_routed_run_reads_its_known_figures(tmp_path, capsys):
    status, figures, errors = run(flow_figures, [flow_case(tmp_path)], capsys)
    assert status == 0, errors
    assert figures == {"setup_slack_ns": 0.1567, "hold_slack_ns": 0.2018, "violations": 0}


@pytest.mark.parametrize("slow, fast", [(-0.05, 0.3), (0.3, -0.05)])
def test_worse_corner_sets_both_slacks_in_either_order(tmp_path, capsys, slow, fast):
    text = (f"setup slow {slow:.4f}\nhold slow {fast + 0.1:.4f}\n"
            f"setup fast {fast:.4f}\nhold fast {slow + 0.1:.4f}\n")
    status, figures, errors = run(flow_figures, [flow_case(tmp_path, slacks=text)], capsys)
    assert status == 0, errors
    assert figures["setup_slack_ns"] == pytest.approx(-0.05)
    assert figures["hold_slack_ns"] == pytest.approx(0.05)


def test_violations_add_routing_antenna_electrical_and_drc_counts(tmp_path, capsys):
    case = flow_case(tmp_path, route={"detailedroute__route__drc_errors": 3,
                                      "detailedroute__antenna__violating__nets": 1},
                     finish={"finish__timing__drv__max_slew": 2, "finish__timing__drv__max_fanout": 1},
                     drc_items=2)
    status, figures, errors = run(flow_figures, [case], capsys)
    assert status == 0, errors
    assert figures["violations"] == 9


@pytest.mark.parametrize("drop", [
    Path("reports") / RUN / "6_corner_slack.rpt",
    Path("logs") / RUN / "5_2_route.json",
    Path("logs") / RUN / "6_report.json",
    Path("reports") / RUN / "6_drc.lyrdb",
])
def test_missing_report_fails(tmp_path, capsys, drop):
    status, figures, errors = run(flow_figures, [flow_case(tmp_path, drop=drop)], capsys)
    assert status == 1
    assert drop.name in errors
    if drop.suffix == ".rpt":
        assert "setup_slack_ns" not in figures and "hold_slack_ns" not in figures
    else:
        assert "violations" not in figures


@pytest.mark.parametrize("text", [
    "setup slow 0.1567\nhold slow 0.6845\nsetup fast 1.7503\n",
    "setup slow 0.1567\nhold slow 0.6845\nsetup fast 1.7503\nhold fast INF\n",
    "setup slow 0.1567\nhold slow 0.6845\nsetup fast 1.7503\nhold fast 0.2018\nsetup slow 0.2000\n",
    "setup typ 0.1567\nhold slow 0.6845\nsetup fast 1.7503\nhold fast 0.2018\n",
    "",
])
def test_garbled_or_short_slack_report_fails(tmp_path, capsys, text):
    status, figures, errors = run(flow_figures, [flow_case(tmp_path, slacks=text)], capsys)
    assert status == 1
    assert "setup_slack_ns" not in figures and "hold_slack_ns" not in figures


@pytest.mark.parametrize("route", [
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__antenna__violating__nets": -1},
])
def test_unreadable_count_fails(tmp_path, capsys, route):
    status, figures, errors = run(flow_figures, [flow_case(tmp_path, route=route)], capsys)
    assert status == 1
    assert "violations" not in figures


@pytest.mark.parametrize("path", [Path("logs") / RUN / "6_report.json", Path("reports") / RUN / "6_drc.lyrdb"])
def test_cut_report_fails(tmp_path, capsys, path):
    case = flow_case(tmp_path, drc_items=1)
    path = case / path
    path.write_text(path.read_text()[:-60])
    status, figures, errors = run(flow_figures, [case], capsys)
    assert status == 1
    assert "violations" not in figures
