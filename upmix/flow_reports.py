"""Figures of the FSM's OpenROAD flow, read from the reports it leaves in its work folder."""

from __future__ import annotations

import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

DESIGN = "cal_fsm"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowReportError(Exception):
    pass


@dataclass(frozen=True)
class FlowFigures:
    cells: int
    setup_slack_ns: float
    hold_slack_ns: float
    slack_ns: dict
    router_violations: int
    antenna_violations: int
    kit_drc_violations: int
    electrical_violations: int
    density_rules_failed: int

    @property
    def drc_violations(self) -> int:
        return self.router_violations + self.antenna_violations + self.kit_drc_violations


def read_text(path: Path) -> str:
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text: str, pattern: str, what: str) -> int:
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowReportError(f"no line giving {what}")
    return int(found[-1])


def synth_cells(text: str) -> int:
    return last_count(text, r"^\s*(\d+)\s+\S+\s+cells\s*$", "the synthesised cell count")


def router_violations(route_log: str, drc_report: str) -> int:
    """The detailed router's last count, which its report must agree with."""
    count = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "the router's violations")
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != count:
        raise FlowReportError(f"router log gives {count} violations, its report lists {listed}")
    return count


def antenna_violations(route_log: str) -> int:
    nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net violations")
    pins = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin violations")
    return nets + pins


def lyrdb_categories(text: str) -> list[str]:
    """Category of each item in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"unreadable DRC report: {error}") from error
    items = root.find("items")
    if items is None:
        raise FlowReportError("DRC report without an items section")
    categories = []
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowReportError("DRC item without a category")
        categories.append(category.strip().strip("'"))
    return categories


def kit_drc_violations(lyrdb: str, log: str) -> int:
    count = last_count(log, r"Number of DRC errors for maximum rule set: (\d+)", "the kit DRC's error count")
    listed = len(lyrdb_categories(lyrdb))
    if listed != count:
        raise FlowReportError(f"kit DRC log gives {count} errors, its report lists {listed}")
    return count


def density_rules_failed(lyrdb: str, log: str) -> int:
    if "Completed running Density checks" not in log:
        raise FlowReportError("the density run did not complete")
    return len(set(lyrdb_categories(lyrdb)))


def slacks(sta_log: str) -> dict:
    """Slack in ns of each corner and check, from flow/sta.tcl's 'slack CORNER CHECK NS' lines."""
    found = {}
    for line in sta_log.splitlines():
        if not line.startswith("slack"):
            continue
        match = re.fullmatch(r"slack (\w+) (\w+) (-?\d+\.\d+)", line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FlowReportError(f"unparsed timing line: {line!r}")
        key = (match[1], match[2])
        if key in found:
            raise FlowReportError(f"timing line repeated: {line!r}")
        found[key] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowReportError(f"no slack for {', '.join(missing)}")
    return found


def worst_slack(found: dict, check: str) -> float:
    return min(found[(corner, check)] for corner in CORNERS)


def electrical_violations(report: str, sta_log: str) -> int:
    if "electrical report written" not in sta_log:
        raise FlowReportError("the timing run stopped before its slew, capacitance and fanout report")
    return sum("(VIOLATED)" in line for line in report.splitlines())


def read_flow(work: Path) -> FlowFigures:
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports" / "ihp-sg13g2" / DESIGN / "base"
    route_log = read_text(logs / "5_2_route.log")
    sta_log = read_text(work / "sta.log")
    found = slacks(sta_log)
    return FlowFigures(
        cells=synth_cells(read_text(reports / "synth_stat.txt")),
        setup_slack_ns=worst_slack(found, "setup"),
        hold_slack_ns=worst_slack(found, "hold"),
        slack_ns=found,
        router_violations=router_violations(route_log, read_text(reports / "5_route_drc.rpt")),
        antenna_violations=antenna_violations(route_log),
        kit_drc_violations=kit_drc_violations(
            read_text(work / "drc" / f"6_final_{DESIGN}_full.lyrdb"), read_text(work / "drc.log")
        ),
        electrical_violations=electrical_violations(read_text(work / "sta_electrical.rpt"), sta_log),
        density_rules_failed=density_rules_failed(
            read_text(work / "density" / f"6_final_{DESIGN}_density.lyrdb"), read_text(work / "density.log")
        ),
    )
