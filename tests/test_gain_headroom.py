"""Headroom margins of the gain bench at the input that gives -4 dBm out."""

import math

import pytest

from benches.gain_post import SWEEP_SCALES as SCALES
from upmix.linearity import margins_at_output
from upmix.waveform import MeasurementError

FLAT = {"m3": [0.0] * len(SCALES)}


def linear_sweep(gain_offset_dbm=-10.0):
    # -10 dBm at the rated input and 1 dB out per dB in, so -4 dBm falls at 10^(6/20) = 1.995
    return [gain_offset_dbm + 20 * math.log10(float(scale)) for scale in SCALES]


def test_margin_at_known_crossing():
    margins = {"m3": [0.1 - 0.05 * float(scale) for scale in SCALES]}
    scale, found = margins_at_output(SCALES, linear_sweep(), margins, -4.0)
    assert scale == pytest.approx(10 ** 0.3, rel=1e-6)
    assert found["m3"] == pytest.approx(0.1 - 0.05 * 10 ** 0.3, abs=1e-6)


def test_margin_sign_and_level_follow_the_gain():
    # 2.5 dB more gain than rated reaches -4 dBm at 0.75 of the rated drive, where a margin that
    # falls with drive is higher
    margins = {"m1": [0.1 - 0.05 * float(scale) for scale in SCALES]}
    scale, found = margins_at_output(SCALES, linear_sweep(-4.0 - 20 * math.log10(0.75)), margins, -4.0)
    assert scale == pytest.approx(0.75, rel=1e-6)
    assert found["m1"] == pytest.approx(0.1 - 0.05 * 0.75, abs=1e-6)
    assert found["m1"] > 0


def test_sweep_that_never_reaches_the_level_fails():
    with pytest.raises(MeasurementError, match="never reaches"):
        margins_at_output(SCALES, linear_sweep(-30.0), FLAT, -4.0)


def test_sweep_already_above_the_level_fails():
    with pytest.raises(MeasurementError, match="smallest input"):
        # the smallest drive already gives -3 dBm
        lowest_db = 20 * math.log10(float(SCALES[0]))
        margins_at_output(SCALES, linear_sweep(-3.0 - lowest_db), FLAT, -4.0)


def test_garbled_sweep_fails():
    outputs = linear_sweep()
    outputs[2] = float("nan")
    with pytest.raises(MeasurementError):
        margins_at_output(SCALES, outputs, FLAT, -4.0)
    with pytest.raises(MeasurementError, match="length"):
        margins_at_output(SCALES, linear_sweep(), {"m3": [0.0] * (len(SCALES) - 1)}, -4.0)
