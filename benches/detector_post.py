#!/usr/bin/env python3
"""Figures of the detector block bench, from the numbers that benches/detector.sp prints."""

import math
import os
import re
import sys

# Comparator offset at the preamplifier input, from a 16-sample mismatch run
# (mos_tt_mismatch, res_typ_mismatch, seeds 1 to 16) of the follower-to-latch path,
# each strobe's threshold found by a slow ramp with alternating swapped strobes.
# The mean is shared by every sample and favours a lower reading, while the
# pedestal (held minus follower, negative) favours a higher one, so the two are
# added with their signs before the magnitude is taken.
OFFSET_SIGMA_MV = 1.02
OFFSET_MEAN_MV = 0.35

# low gain is nominally 14 dB below high, so its resolution is 25 LSB squared
LOW_GAIN_POWER_RATIO = 10 ** (14 / 10)

# Highest square-law output at which the comparator still resolves, from slow-ramp
# threshold runs at 0.60, 0.65, 0.68 and 0.72 V (it fails from 0.68 V, where the
# follower's load leaves saturation).
LEVEL_LIMIT_V = 0.65

HIGH_AMPLITUDES = {"0mv": 0, "1mv": 1, "1p4mv": 1.4, "2mv": 2, "5mv": 5,
                   "8p5mv": 8.5, "10mv": 10, "11p5mv": 11.5, "13mv": 13}
LOW_AMPLITUDES = {"0mv": 0, "10mv": 10, "30mv": 30,
                  "50mv": 50, "57p5mv": 57.5, "65mv": 65}

# trial, expected outcome (1 = both strobes say lower)
TRIALS = {"a": ("trial_up_kept", 0), "b": ("trial_down_kept", 1),
          "d": ("trial_tie_kept", 0),
          "e": ("trial_top_down_kept", 1), "g": ("trial_low_down_kept", 1)}

# the carrier at the tap may stray this far from its schedule
TAP_TOLERANCE = 0.05

# differential part of the common-mode burst, as a fraction of it (0.1 at tt)
CM_RESIDUE = 0.2

# held minus follower as a far track starts, at least
FAR_START_MV = 150

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


def read_numbers(path):
    """Every 'name = value' line of the log, with the value still as text."""
    numbers = {}
    with open(path) as log:
        for line in log:
            match = LINE.match(line)
            if match:
                numbers[match.group(1).lower()] = match.group(2)
    return numbers


def need(numbers, name):
    if name not in numbers:
        raise BenchError(f"{name} is missing from the simulation output")
    try:
        value = float(numbers[name])
    except ValueError:
        raise BenchError(f"garbled value for {name}: {numbers[name]}")
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def levels(numbers, prefix, amplitudes):
    points = []
    for key, amplitude in amplitudes.items():
        value = need(numbers, f"{prefix}_{key}")
        # A window past the end of the run averages to exactly zero in ngspice.
        if not 0.02 < value < 1.4:
            raise BenchError(f"{prefix}_{key} = {value} is outside any real level")
        points.append((amplitude, value))
    return sorted(points)


def local_slopes(points):
    """Slope in mV per LSB squared between neighbouring points, at the middle power."""
    slopes = []
    for (a1, v1), (a2, v2) in zip(points, points[1:]):
        power1, power2 = a1 * a1, a2 * a2
        slopes.append((math.sqrt((power1 + power2) / 2), 1e3 * (v2 - v1) / (power2 - power1)))
    return slopes


def small_signal_slope(points, top):
    """Least-squares slope of the level change against power, for amplitudes up to top."""
    zero = points[0][1]
    pairs = [(a * a, 1e3 * (v - zero)) for a, v in points[1:] if a <= top]
    if not pairs:
        raise BenchError("no small-signal points")
    return sum(p * d for p, d in pairs) / sum(p * p for p, _ in pairs)


def saturation(slopes, threshold):
    """Amplitude at which the local slope first falls below the threshold."""
    previous = None
    for amplitude, slope in slopes:
        if slope < threshold:
            if previous is None:
                return amplitude
            a0, s0 = previous
            return a0 + (amplitude - a0) * (s0 - threshold) / (s0 - slope)
        previous = (amplitude, slope)
    # still resolving at the last pair, so the figure is only a lower bound
    return slopes[-1][0]


def range_limit(points):
    """Amplitude at which the level reaches the comparator's upper limit."""
    for (a1, v1), (a2, v2) in zip(points, points[1:]):
        if v2 >= LEVEL_LIMIT_V > v1:
            return a1 + (a2 - a1) * (LEVEL_LIMIT_V - v1) / (v2 - v1)
    return points[-1][0]


def comparator_threshold(numbers):
    """Comparator threshold moved from its input to the square-law output, in mV, with the
    systematic offset at the input and the input change per level change."""
    pedestal = need(numbers, "pedestal_mv")
    droop = need(numbers, "droop_mv")
    step = need(numbers, "trial_b_level_step_mv")
    seen = need(numbers, "trial_b_input_mv")
    if step > -1 or seen > 0:
        raise BenchError("trial b did not lower the level as planned")
    transfer = seen / step
    systematic = OFFSET_MEAN_MV + pedestal
    return (3 * OFFSET_SIGMA_MV + abs(systematic) + abs(droop)) / transfer, systematic, transfer


def saturation_levels(high, low, threshold):
    """Amplitudes at which high and low gain stop resolving one unit squared of change, or reach
    the comparator's level limit. threshold is in mV per unit squared of high gain."""
    return (min(saturation(local_slopes(high), threshold), range_limit(high)),
            min(saturation(local_slopes(low), threshold / LOW_GAIN_POWER_RATIO), range_limit(low)))


def decision(numbers, name, supply):
    value = need(numbers, name)
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise BenchError(f"{name} = {value} is not a logic level")


def common_mode_rejection(numbers, differential_step_mv):
    """Differential over common-mode level change per LSB squared at the tap, in dB."""
    differential_tap = need(numbers, "tap_5mv_mv")
    common_step = need(numbers, "cm_level_step_mv")
    common_tap = need(numbers, "cm_tap_mv")
    residue = need(numbers, "cm_tap_differential_mv")
    if abs(differential_tap / 5 - 1) > TAP_TOLERANCE:
        raise BenchError(f"the tap carrier is {differential_tap} mV against 5 mV scheduled")
    if abs(common_tap / 5 - 1) > TAP_TOLERANCE:
        raise BenchError(f"the common-mode carrier is {common_tap} mV against 5 mV scheduled")
    if abs(residue) > CM_RESIDUE * common_tap:
        raise BenchError(f"the common-mode burst carries {residue} mV differential")
    if differential_step_mv <= 0:
        raise BenchError("the differential carrier does not raise the level")
    # Both responses are taken per amplitude squared, so that a carrier a little off
    # its 5 mV still compares at the same power.
    differential = differential_step_mv / differential_tap ** 2
    # The balun is not balanced for common mode, so the burst also carries a small
    # differential carrier. Its share of the level, at the differential response, is
    # taken off, because the square law adds the two sides and leaves no cross term.
    common_only = abs(common_step) - differential * residue ** 2
    if common_only <= 0:
        raise BenchError("the common-mode level change is within the differential residue's share")
    return 10 * math.log10(differential / (common_only / common_tap ** 2))


def held_errors(numbers):
    """Held minus follower at the end of a track from far above and from far below."""
    above = need(numbers, "track_start_hi_mv")
    below = need(numbers, "track_start_lo_mv")
    if above < FAR_START_MV or below > -FAR_START_MV:
        raise BenchError(f"the far tracks started only {above} and {below} mV from the follower")
    return need(numbers, "held_error_hi_mv"), need(numbers, "held_error_lo_mv")


def figures(numbers, supply):
    out = {}
    for name in ("tap_cap_en_ff", "tap_cap_dis_ff", "idd_en_ma", "idd_dis_ua"):
        out[name] = need(numbers, name)

    high = levels(numbers, "level_hi", HIGH_AMPLITUDES)
    low = levels(numbers, "level_lo", LOW_AMPLITUDES)
    by_amplitude = dict(high)
    out["level_step_0_to_1_mv"] = 1e3 * (by_amplitude[1] - by_amplitude[0])
    out["level_step_1_to_1p4_mv"] = 1e3 * (by_amplitude[1.4] - by_amplitude[1])
    slope_high = small_signal_slope(high, 2)
    slope_low = small_signal_slope(low, 10)
    if slope_high <= 0 or slope_low <= 0:
        raise BenchError("the square-law output does not rise with the carrier")
    out["slope_hi_mv_per_lsb2"] = slope_high
    out["slope_lo_mv_per_lsb2"] = slope_low
    out["gain_step_db"] = 10 * math.log10(slope_high / slope_low)

    threshold, systematic, transfer = comparator_threshold(numbers)
    out["offset_sigma_mv"] = OFFSET_SIGMA_MV
    out["offset_mean_mv"] = OFFSET_MEAN_MV
    out["systematic_mv"] = systematic
    out["input_per_level"] = transfer
    out["threshold_mv"] = threshold
    out["dead_zone_lsb2"] = threshold / slope_high
    out["margin_0_to_1_mv"] = out["level_step_0_to_1_mv"] - threshold
    out["margin_1_to_1p4_mv"] = out["level_step_1_to_1p4_mv"] - threshold
    out["sat_high_lsb"], out["sat_low_lsb"] = saturation_levels(high, low, threshold)

    out["cmrr_db"] = common_mode_rejection(numbers, 1e3 * (by_amplitude[5] - by_amplitude[0]))
    out["held_error_hi_mv"], out["held_error_lo_mv"] = held_errors(numbers)

    errors = 0
    for trial, (name, expected) in TRIALS.items():
        kept = decision(numbers, f"lower_{trial}_swap0", supply) * \
            decision(numbers, f"lower_{trial}_swap1", supply)
        out[name] = kept
        errors += kept != expected
    out["trial_errors"] = errors
    return out


def main():
    if len(sys.argv) > 1:
        path = sys.argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("usage: detector_post.py NGSPICE_LOG", file=sys.stderr)
        return 2
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        numbers = read_numbers(path)
        out = figures(numbers, supply)
    except (OSError, BenchError) as error:
        print(f"detector_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
