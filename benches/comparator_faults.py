"""Recorded runs of the function bench at tt with the comparator broken: stuck at each level and
with its inputs swapped. Each must end with code_error_lsb above 1. Too long for CI (one whole
function run each), so they run from `make comparator-faults` and their results are recorded."""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ["comparator_stuck_low", "comparator_stuck_high", "comparator_swapped"]


def run(name):
    copy = ROOT / "build" / "faults" / name
    shutil.rmtree(copy, ignore_errors=True)
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for path in tracked.stdout.split():
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, copy / path)
    with open(ROOT / "tests" / "faults" / f"{name}.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, check=True)
    # the function bench simulates the mixer core's extraction: the copy takes the drawing made once in main
    gds = Path("build") / "gds" / "mixer_core.gds"
    (copy / gds).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(ROOT / gds, copy / gds)
    result = subprocess.run(["signoff", "sim", "signoff/upmix.toml", "function", "--corner", "tt"],
                            cwd=copy, capture_output=True, text=True)
    found = re.search(r"code_error_lsb=(\d+)", result.stdout)
    return name, int(found.group(1)) if found else None, result.stdout


def main():
    subprocess.run(["make", "layout"], cwd=ROOT, check=True)
    with ThreadPoolExecutor(len(PATCHES)) as pool:
        results = list(pool.map(run, PATCHES))
    caught = 0
    for name, error, output in results:
        if error is None:
            print(f"{name}: no code_error_lsb\n{output}")
        else:
            print(f"{name}: code_error_lsb = {error} ({'caught' if error > 1 else 'missed'})")
            caught += error > 1
    print(f"{caught} passed, {len(PATCHES) - caught} failed")
    return 0 if caught == len(PATCHES) else 1


if __name__ == "__main__":
    sys.exit(main())
