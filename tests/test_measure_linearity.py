import math

import numpy as np
import pytest

from upmix.linearity import (
    NoCompression,
    TwoToneSpectrum,
    fit_oip3,
    measure_two_tone,
    oip3_single_point,
    output_p1db,
    two_tone_frequencies,
)
from upmix.spectrum import Tone
from upmix.waveform import MeasurementError


def knee_sweep():
    # 5 dB flat to -10 dBm in, then 0.5 dB lost per dB
    inputs = np.arange(-30.0, 1.0, 1.0)
    gain = 5.0 - 0.5 * np.clip(inputs + 10.0, 0.0, None)
    return inputs, inputs + gain


def test_p1db_of_known_knee():
    inputs, outputs = knee_sweep()
    point = output_p1db(inputs, outputs)
    assert point.small_signal_gain_db == pytest.approx(5.0)
    assert point.input_dbm == pytest.approx(-8.0)
    assert point.output_dbm == pytest.approx(-4.0)


def test_p1db_ignores_sweep_order():
    inputs, outputs = knee_sweep()
    point = output_p1db(inputs[::-1], outputs[::-1])
    assert point.output_dbm == pytest.approx(-4.0)


def to_dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def from_dbm(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def test_p1db_interpolates_between_points():
    # third-order amplitude model, 1 dB down where x^2 = (1 - 10^(-1/20)) / c
    c = 4.0
    amplitudes = from_dbm(np.arange(-30.0, -2.0, 0.5))
    outputs = 1.8 * (amplitudes - c * amplitudes**3)
    point = output_p1db(to_dbm(amplitudes), to_dbm(outputs))

    compressed = math.sqrt((1 - 10 ** (-1 / 20)) / c)
    assert point.input_dbm == pytest.approx(to_dbm(compressed), abs=0.05)
    assert point.output_dbm == pytest.approx(to_dbm(1.8 * compressed * 10 ** (-1 / 20)), abs=0.05)


def test_p1db_refers_to_the_lowest_point():
    # third-order compression on the gain bench's drive scales, 1 dB down at 2.2 times rated
    # drive, where the third point (twice rated) is already 0.82 dB down: a mean over the three
    # lowest points would put the output P1dB 0.44 dB high. The lowest point's own 0.01 dB moves
    # the answer by 0.05 dB
    scales = np.array([0.25, 1.0, 2.0, 3.0, 4.0, 5.0])
    c = (1 - 10 ** (-1 / 20)) / 2.2**2
    inputs = -17.0 + 20 * np.log10(scales)
    outputs = inputs + 7.0 + 20 * np.log10(1 - c * scales**2)
    point = output_p1db(inputs, outputs)
    assert point.small_signal_gain_db == pytest.approx(7.0, abs=0.02)
    assert point.input_dbm == pytest.approx(-17.0 + 20 * math.log10(2.2), abs=0.1)
    assert point.output_dbm == pytest.approx(-17.0 + 20 * math.log10(2.2) + 6.0, abs=0.1)


def test_p1db_moves_with_output_level():
    inputs, outputs = knee_sweep()
    assert output_p1db(inputs, outputs + 3.0).output_dbm == pytest.approx(-1.0)


def test_sweep_that_never_compresses_raises():
    inputs, outputs = knee_sweep()
    with pytest.raises(NoCompression, match="never 1 dB"):
        output_p1db(inputs[:22], outputs[:22])


@pytest.mark.parametrize(
    "inputs, outputs",
    [([-20.0, 0.0], [-15.0, 2.0]), ([-20.0, -10.0, -10.0, 0.0], [-15.0, -5.0, -5.0, 2.0]),
     ([-20.0, -15.0, -10.0, 0.0], [-15.0, math.nan, -5.0, 2.0]), ([-20.0, -15.0, -10.0], [-15.0, -10.0])],
)
def test_bad_compression_sweep_raises(inputs, outputs):
    with pytest.raises(MeasurementError):
        output_p1db(inputs, outputs)


def test_oip3_fit_of_known_lines():
    inputs = np.arange(-30.0, -19.0, 2.0)
    fundamentals = inputs + 5.0
    products = 3.0 * inputs - 1.0
    fit = fit_oip3(inputs, fundamentals, products)
    assert fit.oip3_dbm == pytest.approx(8.0)
    assert fit.iip3_dbm == pytest.approx(3.0)
    assert fit.fundamental_slope == pytest.approx(1.0)
    assert fit.im3_slope == pytest.approx(3.0)

    # 3 dB more IM3 costs 1.5 dB of intercept
    assert fit_oip3(inputs, fundamentals, products + 3.0).oip3_dbm == pytest.approx(6.5)


def test_oip3_fit_outside_small_signal_raises():
    inputs = np.arange(-30.0, -19.0, 2.0)
    with pytest.raises(MeasurementError, match="small-signal"):
        fit_oip3(inputs, inputs + 5.0, 2.0 * inputs - 31.0)
    with pytest.raises(MeasurementError):
        fit_oip3([-30.0], [-25.0], [-91.0])


def test_single_point_oip3():
    assert oip3_single_point(-25.0, -91.0) == pytest.approx(8.0)
    assert oip3_single_point(-25.0, -88.0) == pytest.approx(6.5)


def test_two_tone_frequencies():
    assert two_tone_frequencies() == pytest.approx((5.256e9, 5.257e9, 5.255e9, 5.258e9))


def tone(frequency, dbm):
    return Tone(frequency, complex(from_dbm(dbm)), 50.0)


@pytest.mark.parametrize("low_im3_dbm, high_im3_dbm", [(-60.0, -70.0), (-70.0, -60.0)])
def test_worst_side_is_taken_in_either_order(low_im3_dbm, high_im3_dbm):
    low, high, low_im3, high_im3 = two_tone_frequencies()
    spectrum = TwoToneSpectrum(tone(low, -20.0), tone(high, -20.0), tone(low_im3, low_im3_dbm), tone(high_im3, high_im3_dbm))
    assert spectrum.worst_im3.power_dbm == pytest.approx(-60.0)
    assert spectrum.oip3_dbm == pytest.approx(0.0)


@pytest.mark.parametrize(
    "levels", [(-20.0, -22.0, -66.0, -60.0), (-22.0, -20.0, -60.0, -66.0)]
)
def test_worst_side_pairs_each_product_with_its_nearer_tone(levels):
    # paired across, both sides would read 0 dBm
    spectrum = TwoToneSpectrum(*(tone(frequency, level) for frequency, level in zip(two_tone_frequencies(), levels)))
    assert spectrum.oip3_dbm == pytest.approx(-3.0)


def test_measured_two_tone_spectrum():
    generator = np.random.default_rng(3)
    time = np.concatenate([[0.0], np.cumsum(2e-12 * generator.uniform(0.5, 1.5, 600_000))])
    time = np.append(time[time < 1e-6], 1e-6)

    levels = (-20.0, -20.0, -70.0, -64.0)
    output = sum(from_dbm(level) * np.cos(2 * np.pi * frequency * time) for level, frequency in zip(levels, two_tone_frequencies()))
    output = output + 0.05 * np.cos(2 * np.pi * 5.25e9 * time)

    spectrum = measure_two_tone(time, output, 0.0, 1e-6)
    assert spectrum.low_tone.power_dbm == pytest.approx(-20.0, abs=0.01)
    assert spectrum.high_im3.power_dbm == pytest.approx(-64.0, abs=0.01)
    assert spectrum.worst_im3 is spectrum.high_im3
    assert spectrum.oip3_dbm == pytest.approx(2.0, abs=0.01)

    with pytest.raises(MeasurementError, match="not a whole number"):
        measure_two_tone(time, output, 0.0, 0.5e-6)
