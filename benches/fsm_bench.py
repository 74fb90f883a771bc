#!/usr/bin/env python3
"""Calibration FSM bench: self-checking search bench and reset test, both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_fsm.sv"
BENCH_DIR = ROOT / "benches" / "fsm"
NOTE_LINES = 40

BENCHES = {
    "fsm_tb": {
        "sources": [RTL, BENCH_DIR / "leak_detector.sv", BENCH_DIR / "fsm_tb.sv"],
        "result": re.compile(r"^fsm_tb result: cases = (\d+) failures = (\d+)$", re.MULTILINE),
        "figure": "failures",
    },
    "reset_tb": {
        "sources": [RTL, BENCH_DIR / "reset_tb.sv"],
        "result": re.compile(r"^reset_tb result: checks = (\d+) reset_failures = (\d+)$", re.MULTILINE),
        "figure": "reset_failures",
    },
}


class BenchError(Exception):
    pass


def build_dir() -> Path:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    path = Path(signoff_dir) if signoff_dir else ROOT / "build" / "fsm"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command: list, log: Path) -> str:
    result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return text


def run_bench(name: str, spec: dict, work: Path) -> int:
    for source in spec["sources"]:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = work / f"{name}.vvp"
    if image.exists():
        image.unlink()
    run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image)] + [str(s) for s in spec["sources"]],
        work / f"{name}.build.log")
    output = run(["vvp", "-n", str(image)], work / f"{name}.log")

    matches = spec["result"].findall(output)
    if len(matches) != 1:
        raise BenchError(f"{name}: no single result line in {work / (name + '.log')}")
    count, failures = (int(value) for value in matches[0])
    if count == 0:
        raise BenchError(f"{name}: ran no cases")
    notes = [line for line in output.splitlines() if "$finish" not in line]
    for line in notes[:NOTE_LINES]:
        print(line, file=sys.stderr)
    if len(notes) > NOTE_LINES:
        print(f"{name}: {len(notes) - NOTE_LINES} more lines in {work / (name + '.log')}", file=sys.stderr)
    return failures


def main() -> int:
    work = build_dir()
    figures = {}
    try:
        for name, spec in BENCHES.items():
            figures[spec["figure"]] = run_bench(name, spec, work)
    except (BenchError, OSError) as error:
        print(f"fsm_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {figures['failures']}")
    print(f"reset_failures = {figures['reset_failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
