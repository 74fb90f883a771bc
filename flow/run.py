"""Calibration FSM through the kit's stock OpenROAD flow, then timing and DRC of the routed block.

    python3 flow/run.py             run in $SIGNOFF_DIR, or build/flow
    python3 flow/run.py --read DIR  only read the reports of a flow already run in DIR
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from upmix.flow_reports import DESIGN, FlowReportError, read_flow  # noqa: E402

FLOW = ROOT / "flow"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT_DRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
ENV = dict(os.environ, FLOW_HOME=FLOW_HOME, FLOW_DIR=str(FLOW), FLOW_RESULTS=f"results/ihp-sg13g2/{DESIGN}/base", PDK="ihp-sg13g2")


def run(command, work, log):
    with open(work / log, "w") as output:
        return subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT, env=ENV).returncode


def flow(work):
    for folder in ("logs", "objects", "reports", "results", "drc", "density"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for stale in [*(work / name for name in ("flow.log", "drc.log", "density.log", "sta.log")), *work.glob("sta_*.rpt")]:
        stale.unlink(missing_ok=True)
    if not (Path(FLOW_HOME) / "Makefile").is_file() or not KIT_DRC.is_file():
        raise FlowReportError(f"OpenROAD-flow-scripts under {FLOW_HOME} or the kit's run_drc.py is missing")
    make = ["make", "-f", f"{FLOW_HOME}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}"]
    if run(make, work, "flow.log"):
        raise FlowReportError(f"the flow stopped, see {work / 'flow.log'}")

    # The kit's DRC exits 1 on a violation as on a crash, so its reports decide.
    gds = work / "results" / "ihp-sg13g2" / DESIGN / "base" / "6_final.gds"
    drc = [sys.executable, str(KIT_DRC), f"--path={gds}", f"--topcell={DESIGN}"]
    run(drc + ["--run_dir=drc", "--mp=1", "--no_density"], work, "drc.log")
    run(drc + ["--run_dir=density", "--density_only", "--density_thr=1"], work, "density.log")

    if run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], work, "sta.log"):
        raise FlowReportError(f"timing stopped, see {work / 'sta.log'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", type=Path, help="read the reports of a flow already run in this folder")
    arguments = parser.parse_args()

    if arguments.read:
        work = arguments.read.resolve()
    else:
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work.mkdir(parents=True, exist_ok=True)
    try:
        if not arguments.read:
            flow(work)
        figures = read_flow(work)
    except (FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    printed = {"cells": figures.cells}
    for (corner, check), slack in sorted(figures.slack_ns.items()):
        printed[f"{check}_slack_{corner}_ns"] = f"{slack:.4f}"
    printed.update(setup_slack_ns=f"{figures.setup_slack_ns:.4f}", hold_slack_ns=f"{figures.hold_slack_ns:.4f}")
    for name in ("router_violations", "antenna_violations", "kit_drc_violations", "drc_violations",
                 "electrical_violations", "density_rules_failed"):
        printed[name] = getattr(figures, name)
    for name, value in printed.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
