#!/usr/bin/env python3
"""Runs cal_resume in ngspice d_cosim around the upmix_tx model, as the function bench does."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.fsm.model_search import SearchError, check_parameters, simulate  # noqa: E402

SOURCES = [ROOT / "benches" / "fsm" / "cal_resume.sv", ROOT / "rtl" / "cal_fsm.sv"]

# null at (27.2, 32.9) with the detector block bench's figures at tt and 2.1 mV a code
MV_PER_CODE = 2.1
PARAMETERS = {"l0_re": MV_PER_CODE * 4.8, "l0_im": MV_PER_CODE * -0.9, "ai_re": MV_PER_CODE, "ai_im": 0.0,
              "aq_re": 0.0, "aq_im": MV_PER_CODE, "gain_step": 10 ** (14.28 / 10), "sat_low": 56.08,
              "sat_high": 11.45, "dead_zone": 0.68, "offset": 0.0}
# Q starts 2 LSB above the null
START = (27, 35)
EXPECTED = (27, 33)


def main() -> int:
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) if signoff_dir else ROOT / "build" / "fsm_resume").resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "fsm_start.txt").write_text(f"{START[0]} {START[1]}\n")
    try:
        search = simulate([check_parameters(PARAMETERS)], work, "cal_resume", SOURCES)[0]
    except SearchError as error:
        print(f"resume_bench: {error}", file=sys.stderr)
        return 1

    print(f"code_i = {search.code_i}")
    print(f"code_q = {search.code_q}")
    print(f"cal_time_us = {search.cal_time_us:.3f}")
    if search.problem or (search.code_i, search.code_q) != EXPECTED:
        print(f"resume_bench: expected codes {EXPECTED} {search.problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
