#!/usr/bin/env python3
"""Runs cal_resume in ngspice d_cosim around the fake detector of resume_bench.sp."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "fsm" / "resume_bench.sp"
SOURCES = [ROOT / "benches" / "fsm" / "cal_resume.sv", ROOT / "rtl" / "cal_fsm.sv"]

# the deck's null is at (27.2, 32.9), and Q starts 2 LSB above it
START = (27, 35)
EXPECTED = {"code_i": 27, "code_q": 33, "cal_done": 1}

FIGURE = re.compile(r"^(code_i|code_q|cal_done) = (-?\d+)$", re.MULTILINE)


def main() -> int:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) if signoff_dir else ROOT / "build" / "fsm_resume"
    work.mkdir(parents=True, exist_ok=True)

    shutil.copy(DECK, work / DECK.name)
    (work / "fsm_start.txt").write_text(f"{START[0]} {START[1]}\n")
    build = subprocess.run(["iverilog", "-g2012", "-s", "cal_resume", "-o", "cal_resume"] + [str(s) for s in SOURCES],
                           cwd=work, capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        return 1

    sim = subprocess.run(["ngspice", "-b", DECK.name], cwd=work, capture_output=True, text=True)
    (work / "resume_bench.log").write_text(sim.stdout + sim.stderr)
    figures = {name: int(value) for name, value in FIGURE.findall(sim.stdout)}
    if sim.returncode != 0 or set(figures) != set(EXPECTED):
        print(f"resume_bench: ngspice failed or printed no codes, see {work / 'resume_bench.log'}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    if figures != EXPECTED:
        print(f"resume_bench: expected {EXPECTED}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
