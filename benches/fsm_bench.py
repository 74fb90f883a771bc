#!/usr/bin/env python3
"""Calibration FSM bench: searches in ngspice d_cosim around the model, and the Icarus reset test."""

import math
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.fsm.model_search import MAX_COPIES, SearchError, run_searches  # noqa: E402

RTL = ROOT / "rtl" / "cal_fsm.sv"
RESET_BENCH = ROOT / "benches" / "fsm" / "reset_tb.sv"
RESET_RESULT = re.compile(r"^reset_tb result: checks = (\d+) reset_failures = (\d+)$", re.MULTILINE)
MISS_LIST = ROOT / "tests" / "cases" / "fsm_misses.txt"
NOTE_LINES = 40
TIME_LIMIT_US = 10.0

# The detector in codes as model_cal printed it at tt (`signoff sim signoff/upmix.toml model_cal
# --corner tt`, extracted core, trapezoidal setting of benches/txrun.py): the carrier moves 2.5422
# mV peak at the tap a code on the narrower axis, high gain saturates at 4.224 codes and low gain
# at 21.546, the gain step is 14.627 dB and the dead zone 0.095 codes^2 referred to high gain.
MV_PER_CODE = 2.5422
SAT_HIGH_CODES = 4.224
SAT_LOW_CODES = 21.546
DEAD_ZONE_CODES2 = 0.095
GAIN_STEP = 10 ** (14.627 / 10)

# A fine comparator for the integer targets: no saturation, and a dead zone of a twentieth of the
# smallest level step between integer codes. A zero dead zone would leave exact ties to the
# settling residue of the level filter.
FINE = {"sat_low": 400.0, "sat_high": 400.0, "dead_zone": 0.05, "offset": 0.0}
TIE_OFFSET = DEAD_ZONE_CODES2

# pass rules of one axis
NEAR = "near"    # within 1 LSB of the nearest code, the rail code at or beyond a rail
EXACT = "exact"  # the nearest code exactly
TIE = "tie"      # either code next to a half-code null
RESET = "reset"  # the reset code


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    null_i: float
    null_q: float
    rules: tuple
    a_i: complex = 1.0
    a_q: complex = 1.0j
    detector: dict = field(default_factory=dict)
    l0: complex | None = None
    blind: int = 0

    def parameters(self):
        """Model parameters in mV, from the case in codes."""
        if self.l0 is None:
            l0 = -((self.null_i - 32) * self.a_i + (self.null_q - 32) * self.a_q)
        else:
            l0 = self.l0
        detector = {"sat_low": SAT_LOW_CODES, "sat_high": SAT_HIGH_CODES, "dead_zone": DEAD_ZONE_CODES2,
                    "offset": 0.0, **self.detector}
        parameters = {"l0_re": l0.real, "l0_im": l0.imag, "ai_re": complex(self.a_i).real,
                      "ai_im": complex(self.a_i).imag, "aq_re": complex(self.a_q).real,
                      "aq_im": complex(self.a_q).imag}
        parameters = {key: MV_PER_CODE * value for key, value in parameters.items()}
        parameters.update(sat_low=MV_PER_CODE * detector["sat_low"], sat_high=MV_PER_CODE * detector["sat_high"],
                          dead_zone=MV_PER_CODE**2 * detector["dead_zone"],
                          offset=MV_PER_CODE**2 * detector["offset"], gain_step=GAIN_STEP)
        if self.blind:
            parameters["blind"] = 1
        return parameters


def null_of(l0, a_i, a_q):
    """Codes where L = l0 + (code_i - 32) a_i + (code_q - 32) a_q vanishes."""
    det = a_i.real * a_q.imag - a_q.real * a_i.imag
    return (32 + (-l0.real * a_q.imag + a_q.real * l0.imag) / det,
            32 + (-a_i.real * l0.imag + a_i.imag * l0.real) / det)


def cases():
    found = []

    # non-integer nulls over +-30 codes
    for a in range(7):
        for b in range(7):
            found.append(Case(f"grid_{a}_{b}", 32 - 29.7 + 9.883 * a, 32 - 29.45 + 9.817 * b, (NEAR, NEAR)))

    # cross terms and unequal steps
    for a in range(5):
        for b in range(5):
            found.append(Case(f"cross_{a}_{b}", 32 - 27.3 + 13.6 * a, 32 - 26.9 + 13.45 * b, (NEAR, NEAR),
                              a_i=0.95 + 0.12j, a_q=-0.10 + 1.05j))

    # random nulls and comparator offsets, fixed seed
    draw = random.Random(20261222)
    for k in range(24):
        found.append(Case(f"random_{k}", 32 + draw.uniform(-30, 30), 32 + draw.uniform(-30, 30), (NEAR, NEAR),
                          a_i=complex(draw.uniform(0.9, 1.1), draw.uniform(-0.1, 0.1)),
                          a_q=complex(draw.uniform(-0.1, 0.1), draw.uniform(0.9, 1.1)),
                          detector={"offset": draw.uniform(-0.5, 0.5) * DEAD_ZONE_CODES2}))

    # nulls on the rail codes, and beyond the range
    rails = (0.0, 1.0, 62.0, 63.0)
    for null_i in rails:
        for null_q in rails:
            found.append(Case(f"rail_{null_i:.0f}_{null_q:.0f}", null_i, null_q, (NEAR, NEAR)))
    for rail in rails:
        found.append(Case(f"rail_i_{rail:.0f}", rail, 35.6, (NEAR, NEAR)))
        found.append(Case(f"rail_q_{rail:.0f}", 29.2, rail, (NEAR, NEAR)))
    for beyond in (-0.4, -2.5, -6.3, 63.4, 65.7, 70.2):
        found.append(Case(f"beyond_i_{beyond:.1f}", beyond, 40.3, (NEAR, NEAR)))
        found.append(Case(f"beyond_q_{beyond:.1f}", 27.4, beyond, (NEAR, NEAR)))
    for null_i, null_q in ((-6.3, 70.2), (70.2, -6.3), (-2.5, -2.5), (65.7, 65.7)):
        found.append(Case(f"beyond_both_{null_i:.1f}_{null_q:.1f}", null_i, null_q, (NEAR, NEAR)))

    # Half-code nulls give exact ties. With no dead zone and the offset at either sign, exactly one
    # strobe of each pair reads a tie as lower, so every tie is undone.
    for sign in (1, -1):
        for tie in (3, 17, 31, 32, 45, 60):
            middle = tie + 0.5
            for side, (null_i, null_q, rules) in enumerate(((middle, 27.2, (TIE, NEAR)), (38.6, middle, (NEAR, TIE)),
                                                            (middle, middle, (TIE, TIE)))):
                found.append(Case(f"tie_{'pos' if sign > 0 else 'neg'}_{tie}_{side}", null_i, null_q, rules,
                                  detector={"dead_zone": 0.0, "offset": sign * TIE_OFFSET}))

    # blind detector and saturated pairs leave the reset codes
    for k, (dead_zone, offset) in enumerate(((DEAD_ZONE_CODES2, 0.0), (DEAD_ZONE_CODES2, 0.4 * DEAD_ZONE_CODES2),
                                             (DEAD_ZONE_CODES2, -0.4 * DEAD_ZONE_CODES2), (0.0, TIE_OFFSET),
                                             (0.0, -TIE_OFFSET))):
        found.append(Case(f"blind_{k}", 37.3, 24.1, (RESET, RESET), blind=1,
                          detector={"dead_zone": dead_zone, "offset": offset}))
    for k, offset in enumerate((TIE_OFFSET, -TIE_OFFSET)):
        found.append(Case(f"saturated_{k}", math.nan, math.nan, (RESET, RESET), l0=140.0 + 140.0j,
                          detector={"dead_zone": 0.0, "offset": offset}))

    # every code on each axis as an integer target, fine comparator
    for k in range(64):
        found.append(Case(f"integer_{k}_{(37 * k + 11) % 64}", float(k), float((37 * k + 11) % 64), (EXACT, EXACT),
                          detector=FINE))

    for case in found:
        if case.l0 is not None:
            case.null_i, case.null_q = null_of(case.l0, complex(case.a_i), complex(case.a_q))
    return found


def axis_ok(got, position, rule):
    if rule == RESET:
        return got == 32
    if rule == TIE:
        return got in (math.floor(position), math.ceil(position))
    if position <= 0:
        return got == 0
    if position >= 63:
        return got == 63
    nearest = math.floor(position + 0.5)
    if rule == EXACT:
        return got == nearest
    return abs(got - nearest) <= 1


def verdict(case, search):
    """An empty string for a pass, else what went wrong."""
    if search.problem:
        return search.problem
    why = []
    if search.cal_time_us > TIME_LIMIT_US:
        why.append(f"cal time {search.cal_time_us:.3f} us")
    if not (axis_ok(search.code_i, case.null_i, case.rules[0]) and axis_ok(search.code_q, case.null_q, case.rules[1])):
        why.append("codes off")
    return ", ".join(why)


def read_misses(path, names):
    """Listed misses, name to reason; one case name and its reason a line, # for comments."""
    if not path.is_file():
        raise BenchError(f"no miss list {path}")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: a miss needs a case name and a reason")
        if fields[0] not in names:
            raise BenchError(f"{path}:{number}: no case {fields[0]} in the bench")
        if fields[0] in misses:
            raise BenchError(f"{path}:{number}: {fields[0]} listed twice")
        misses[fields[0]] = fields[1]
    return misses


def search_bench(work):
    """Runs every case and returns (failures, misses)."""
    all_cases = cases()
    names = [case.name for case in all_cases]
    if len(set(names)) != len(names):
        raise BenchError("repeated case names")
    listed = read_misses(MISS_LIST, set(names))

    results = []
    for start in range(0, len(all_cases), MAX_COPIES):
        batch = all_cases[start:start + MAX_COPIES]
        try:
            results += run_searches([case.parameters() for case in batch], work / f"search_{start // MAX_COPIES}")
        except (SearchError, ValueError) as error:
            raise BenchError(f"searches {start} to {start + len(batch) - 1}: {error}") from None

    failures, misses, passing_misses, table = [], [], [], []
    for case, search in zip(all_cases, results):
        why = verdict(case, search)
        line = (f"{case.name}: null {case.null_i:.2f} {case.null_q:.2f}, codes {search.code_i} {search.code_q},"
                f" {search.cal_time_us:.3f} us")
        table.append(f"{line}: {why or 'pass'}")
        if why and case.name in listed:
            misses.append(f"miss {line}: {why} (listed: {listed[case.name]})")
        elif why:
            failures.append(f"FAIL {line}: {why}")
        elif case.name in listed:
            passing_misses.append(f"listed miss passes: {line}")

    (work / "fsm_searches.txt").write_text("\n".join(table) + "\n")
    times = [search.cal_time_us for search in results if math.isfinite(search.cal_time_us)]
    print(f"fsm searches: cases = {len(all_cases)}, longest {max(times):.3f} us, shortest {min(times):.3f} us")
    for line in failures + misses + passing_misses:
        print(line)
    return len(failures), len(misses)


def reset_bench(work):
    for source in (RTL, RESET_BENCH):
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = work / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    for command, log in (
        (["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image), str(RTL), str(RESET_BENCH)],
         "reset_tb.build.log"),
        (["vvp", "-n", str(image)], "reset_tb.log"),
    ):
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (work / log).write_text(output)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}, see {work / log}")

    matches = RESET_RESULT.findall(output)
    if len(matches) != 1:
        raise BenchError(f"reset_tb: no single result line in {work / 'reset_tb.log'}")
    checks, failures = (int(value) for value in matches[0])
    if checks == 0:
        raise BenchError("reset_tb: ran no checks")
    notes = [line for line in output.splitlines() if "$finish" not in line]
    for line in notes[:NOTE_LINES]:
        print(line, file=sys.stderr)
    return failures


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) if signoff_dir else ROOT / "build" / "fsm").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, misses = search_bench(work)
        reset_failures = reset_bench(work)
    except (BenchError, OSError) as error:
        print(f"fsm_bench: {error}", file=sys.stderr)
        return 1
    print(f"misses = {misses}")
    print(f"failures = {failures}")
    print(f"reset_failures = {reset_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
