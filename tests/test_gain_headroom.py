"""Headroom margins of the gain bench at the input that gives -4 dBm out."""

import importlib.util
import math
from pathlib import Path

import pytest

from upmix.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gain_post", ROOT / "benches" / "gain_post.py")
gain_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gain_post)

SCALES = ["0.5", "1", "2", "3", "4", "5"]


def linear_sweep(gain_offset_dbm=-10.0):
    # -10 dBm at the rated input and 1 dB out per dB in, so -4 dBm falls at 10^(6/20) = 1.995
    return [gain_offset_dbm + 20 * math.log10(float(scale)) for scale in SCALES]


def test_margin_at_known_crossing():
    margins = {"m3": [0.1 - 0.05 * float(scale) for scale in SCALES]}
    scale, found = gain_post.headroom_at_output(SCALES, linear_sweep(), margins)
    assert scale == pytest.approx(10 ** 0.3, rel=1e-6)
    assert found["m3"] == pytest.approx(0.1 - 0.05 * 10 ** 0.3, abs=1e-6)


def test_margin_sign_and_level_follow_the_gain():
    # 6 dB more gain halves the drive that reaches -4 dBm, and a falling margin is higher there
    margins = {"m1": [0.1 - 0.05 * float(scale) for scale in SCALES]}
    scale, found = gain_post.headroom_at_output(SCALES, linear_sweep(-4.0 - 20 * math.log10(0.75)), margins)
    assert scale == pytest.approx(0.75, rel=1e-6)
    assert found["m1"] == pytest.approx(0.1 - 0.05 * 0.75, abs=1e-6)
    assert found["m1"] > 0


def test_sweep_that_never_reaches_the_level_fails():
    with pytest.raises(MeasurementError, match="never reaches"):
        gain_post.headroom_at_output(SCALES, linear_sweep(-30.0), {"m3": [0.0] * 6})


def test_sweep_already_above_the_level_fails():
    with pytest.raises(MeasurementError, match="smallest input"):
        gain_post.headroom_at_output(SCALES, linear_sweep(3.0), {"m3": [0.0] * 6})


def test_garbled_sweep_fails():
    outputs = linear_sweep()
    outputs[2] = float("nan")
    with pytest.raises(MeasurementError):
        gain_post.headroom_at_output(SCALES, outputs, {"m3": [0.0] * 6})
    with pytest.raises(MeasurementError, match="length"):
        gain_post.headroom_at_output(SCALES, linear_sweep(), {"m3": [0.0] * 5})
