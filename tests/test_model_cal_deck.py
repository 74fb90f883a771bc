"""model_cal's cut of the detector block deck."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.model_cal import DECK_STOP_NS, detector_deck, shorten  # noqa: E402
from benches.txrun import RunError  # noqa: E402


def test_cut_deck_stops_after_the_last_figure_read():
    _, control = detector_deck()
    lines = control.splitlines()
    assert [line for line in lines if line.startswith("tran 5p")] == [f"tran 5p {DECK_STOP_NS}n 0 5p"]
    marks = [float(mark) for mark in re.findall(r"\b(?:at|to)=([0-9.]+)n\b", control)]
    assert marks and max(marks) <= DECK_STOP_NS
    for name in ("level_hi_13mv", "level_lo_65mv", "tap_65mv_mv", "pedestal_mv", "droop_mv",
                 "trial_b_level_step_mv", "trial_b_input_mv"):
        assert name in control
    # what the cut drops, and every line that reads it
    for name in ("lower_d_swap0", "held_error_hi_mv", "cm_level_step_mv", "pin_en", "idd_en"):
        assert name not in control


def test_cut_refuses_a_deck_without_its_transient():
    _, control = detector_deck()
    with pytest.raises(RunError):
        shorten(control.replace(f"tran 5p {DECK_STOP_NS}n 0 5p", "tran 5p 2000n 0 5p"))
    with pytest.raises(RunError):
        shorten("op\n")
