"""The comparator-path deck: the detector block deck, cut short, run in a bench's own folder.

The cal, function and model_cal benches give the model the detector's gain step, dead zone and
saturation from this deck at their own corner and, on the cal bench, under the mismatch seed of
the sample under test, since benches share no results. The deck holds the preamplifier, balun,
bias and detector, driven at the tap's carrier through 50 ohm, with the comparator after them.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import detector_post  # noqa: E402
from benches.txrun import ROOT, RunError, run_deck  # noqa: E402

DETECTOR_DECK = ROOT / "benches" / "detector.sp"
# blocks that the sign-off netlist brings, with the corner's models and supply
DROPPED = (".lib ", ".param vdd=", ".include spice/bias.sp", ".include spice/preamp.sp",
           ".include spice/balun.sp", ".include spice/detector.sp")


# The benches read the deck's level ladders, trial b and the held sample's pedestal and droop,
# all over by 934 ns; the rest of its 1530 ns (the undo trials, the held error at each gain and
# the common-mode burst) is the block bench's own and is cut, which saves about a third.
DECK_TRAN = "tran 5p 1530n 0 5p"
DECK_STOP_NS = 940
LAST_READ = 'echo "trial_b_input_mv = $&input_b_mv"'
TIME_MARK = re.compile(r"\b(?:at|to)=([0-9.]+)n\b")


def shorten(control):
    """The control block up to the last figure that the benches read, run to DECK_STOP_NS."""
    if control.count(DECK_TRAN) != 1 or LAST_READ not in control:
        raise RunError(f"{DETECTOR_DECK} no longer has the transient and trial b that the cut stops at")
    control = control[:control.index(LAST_READ) + len(LAST_READ)]
    kept, dropped = [], set()
    for line in control.replace(DECK_TRAN, f"tran 5p {DECK_STOP_NS}n 0 5p").splitlines():
        words = set(re.findall(r"[A-Za-z_]\w*", line))
        if any(float(mark) > DECK_STOP_NS for mark in TIME_MARK.findall(line)) or words & dropped:
            # a measurement past the stop, or a line that reads one: drop it and what it defines
            defined = re.match(r"\s*(?:meas\s+tran|let)\s+(\w+)", line)
            if defined:
                dropped.add(defined.group(1))
            continue
        kept.append(line)
    return "\n".join(kept)


def detector_deck():
    """The detector block deck split into its circuit and its shortened control block, without
    its own models, cells and supply, which the corner's header and netlist give."""
    lines = DETECTOR_DECK.read_text().splitlines()[1:]
    kept = [line.replace(".include spice/", f".include {ROOT}/spice/") for line in lines
            if not line.lower().startswith(DROPPED)]
    text = "\n".join(kept)
    try:
        body, rest = text.split("\n.control\n", 1)
        control, _ = rest.split("\n.endc", 1)
    except ValueError:
        raise RunError(f"{DETECTOR_DECK} has no .control block") from None
    return body + "\n", shorten(control)


def detector_figures(corner, per_code_mv):
    """Gain step, dead zone and both saturation levels of the detector deck at this corner, in the
    model's units (mV and mV^2 at the tap). A gain saturates where one code squared of change, at
    the narrower axis's carrier per code, no longer moves its level by the comparator's threshold
    (in low gain, by the threshold over the nominal gain step). The level ladders are rescaled by
    the tap carrier that the deck measured, since at ss_cold the tap reads about 6 % under its
    schedule."""
    body, control = detector_deck()
    run_deck(corner, "detector", body, control)
    post = detector_post
    try:
        numbers = post.read_numbers(corner.folder / "detector.log")
        scale_high = post.need(numbers, "tap_5mv_mv") / 5
        scale_low = post.need(numbers, "tap_65mv_mv") / 65
        high = [(scale_high * amplitude, level) for amplitude, level in post.levels(numbers, "level_hi", post.HIGH_AMPLITUDES)]
        low = [(scale_low * amplitude, level) for amplitude, level in post.levels(numbers, "level_lo", post.LOW_AMPLITUDES)]
        slope_high = post.small_signal_slope(high, 2 * scale_high)
        slope_low = post.small_signal_slope(low, 10 * scale_low)
        if slope_high <= 0 or slope_low <= 0:
            raise post.BenchError("the square-law output does not rise with the carrier")
        threshold, _, _ = post.comparator_threshold(numbers)
    except post.BenchError as error:
        raise RunError(f"detector deck: {error}") from None

    sat_high, sat_low = post.saturation_levels(high, low, threshold / per_code_mv**2)
    return {"gain_step": slope_high / slope_low, "dead_zone": threshold / slope_high, "offset": 0.0,
            "sat_high": sat_high, "sat_low": sat_low, "threshold_mv": threshold}


def carrier_per_code(leakage):
    """Carrier per trim code at the tap on each axis, in mV, from the model's leakage parameters."""
    per_code = {axis: abs(complex(leakage[f"a{axis}_re"], leakage[f"a{axis}_im"])) for axis in ("i", "q")}
    if not all(math.isfinite(value) and value > 0 for value in per_code.values()):
        raise RunError(f"carrier per code {per_code} mV is not a positive number")
    return per_code


def sample_detector(corner, leakage):
    """The detector's figures for the model at this corner and mismatch seed, counted against the
    axis with the smaller carrier per code; the threshold is left out."""
    figures = detector_figures(corner, min(carrier_per_code(leakage).values()))
    figures.pop("threshold_mv")
    return figures
