import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from upmix.flow_reports import FlowReportError, read_flow, slacks, worst_slack

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
BASE = Path("ihp-sg13g2") / "cal_fsm" / "base"


def write_lyrdb(path, categories):
    items = "".join(f"  <item><category>'{name}'</category><cell>cal_fsm</cell>"
                    f"<values><value>box: (0,0;1,1)</value></values></item>\n" for name in categories)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories/>\n'
                    f" <items>\n{items} </items>\n</report-database>\n")


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASES / "flow_run", folder)
    items = {"drc": [], "density": []}
    for line in (CASES / "flow_drc_items.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            kind, category = line.split()
            items[kind].append(category)
    write_lyrdb(folder / "drc" / "6_final_cal_fsm_full.lyrdb", items["drc"])
    write_lyrdb(folder / "density" / "6_final_cal_fsm_density.lyrdb", items["density"])
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_run_reads_every_figure(work):
    figures = read_flow(work)
    assert figures.cells == 608
    assert figures.setup_slack_ns == pytest.approx(9.8947)
    assert figures.hold_slack_ns == pytest.approx(0.1283)
    assert figures.router_violations == 2
    assert figures.antenna_violations == 1
    assert figures.kit_drc_violations == 3
    assert figures.drc_violations == 6
    assert figures.electrical_violations == 2
    assert figures.density_rules_failed == 2


def test_worst_slack_is_taken_from_either_corner():
    slow_worse = slacks("slack slow setup 1.5\nslack slow hold 0.2\nslack fast setup 3.0\nslack fast hold 0.4\n")
    fast_worse = slacks("slack slow setup 3.0\nslack slow hold 0.4\nslack fast setup 1.5\nslack fast hold 0.2\n")
    for found in (slow_worse, fast_worse):
        assert worst_slack(found, "setup") == 1.5
        assert worst_slack(found, "hold") == 0.2


def test_negative_slack_keeps_its_sign():
    found = slacks("slack slow setup -0.2500\nslack slow hold 0.1\nslack fast setup 0.3\nslack fast hold -0.0500\n")
    assert worst_slack(found, "setup") == -0.25
    assert worst_slack(found, "hold") == -0.05


@pytest.mark.parametrize(
    "report",
    [
        "sta.log",
        "sta_electrical.rpt",
        "drc.log",
        "drc/6_final_cal_fsm_full.lyrdb",
        "density/6_final_cal_fsm_density.lyrdb",
        "density.log",
        str(Path("logs") / BASE / "5_2_route.log"),
        str(Path("reports") / BASE / "5_route_drc.rpt"),
        str(Path("reports") / BASE / "synth_stat.txt"),
    ],
)
def test_missing_report_fails(work, report):
    (work / report).unlink()
    with pytest.raises(FlowReportError, match="missing report"):
        read_flow(work)


@pytest.mark.parametrize(
    "old, new",
    [
        ("slack fast hold 0.1283", "slack fast hold 0.12 ns"),
        ("slack fast hold 0.1283", "slack fast hold nan"),
        ("slack fast hold 0.1283", "slack typical hold 0.1283"),
        ("slack fast hold 0.1283\n", ""),
        ("slack slow setup 9.8947", "slack slow setup 9.8947\nslack slow setup 9.8947"),
        ("electrical report written\n", ""),
    ],
)
def test_garbled_timing_fails(work, old, new):
    replace(work / "sta.log", old, new)
    with pytest.raises(FlowReportError):
        read_flow(work)


@pytest.mark.parametrize(
    "report, old, new, message",
    [
        (str(Path("logs") / BASE / "5_2_route.log"), "Number of violations = 2.", "Number of violations = 0.", "router"),
        ("drc.log", "maximum rule set: 3", "maximum rule set: 0", "kit DRC"),
        ("density.log", "Completed running Density checks.", "Running density table", "density"),
    ],
)
def test_count_unlike_its_report_or_unfinished_run_fails(work, report, old, new, message):
    replace(work / report, old, new)
    with pytest.raises(FlowReportError, match=message):
        read_flow(work)


def test_route_log_without_final_count_fails(work):
    (work / "logs" / BASE / "5_2_route.log").write_text("[INFO DRT-0195] Start detailed routing.\n")
    with pytest.raises(FlowReportError, match="no line"):
        read_flow(work)


def test_cut_drc_report_fails(work):
    path = work / "drc" / "6_final_cal_fsm_full.lyrdb"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(FlowReportError, match="unreadable"):
        read_flow(work)


def test_script_fails_on_a_copy_with_a_report_removed(work):
    (work / "reports" / BASE / "5_route_drc.rpt").unlink()
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run.py"), "--read", str(work)], capture_output=True, text=True
    )
    assert result.returncode == 1
    assert "missing report" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_script_prints_the_figures_of_a_whole_run(work):
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run.py"), "--read", str(work)], capture_output=True, text=True
    )
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["setup_slack_ns"] == "9.8947"
    assert lines["hold_slack_ns"] == "0.1283"
    assert lines["drc_violations"] == "6"
