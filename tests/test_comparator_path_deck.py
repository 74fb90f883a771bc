"""The comparator-path deck, the detector block deck cut short."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.comparator_path import DECK_STOP_NS, carrier_per_code, detector_deck, shorten  # noqa: E402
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


def test_carrier_per_code_is_each_axis_magnitude():
    leakage = {"ai_re": 3.0, "ai_im": -4.0, "aq_re": 0.0, "aq_im": 2.5}
    assert carrier_per_code(leakage) == pytest.approx({"i": 5.0, "q": 2.5})
    # the axes are not swapped
    swapped = {"ai_re": 0.0, "ai_im": 2.5, "aq_re": 3.0, "aq_im": -4.0}
    assert carrier_per_code(swapped) == pytest.approx({"i": 2.5, "q": 5.0})


def test_carrier_per_code_refuses_a_dead_or_garbled_axis():
    for leakage in ({"ai_re": 0.0, "ai_im": 0.0, "aq_re": 1.0, "aq_im": 0.0},
                    {"ai_re": float("nan"), "ai_im": 1.0, "aq_re": 1.0, "aq_im": 0.0}):
        with pytest.raises(RunError):
            carrier_per_code(leakage)
    with pytest.raises(KeyError):
        carrier_per_code({"ai_re": 1.0, "ai_im": 0.0})
