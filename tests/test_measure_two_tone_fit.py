import math

import numpy as np
import pytest

from upmix.linearity import TwoToneSpectrum, fit_two_tone, measure_two_tone, two_tone_frequencies
from upmix.spectrum import Tone
from upmix.waveform import MeasurementError

LO = 5.25e9
LOW, HIGH = 60e6, 70e6


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def spectrum(tone_dbm, low_oip3_dbm, high_oip3_dbm):
    # each product sits 2 (OIP3 - tone) below its tone
    frequencies = two_tone_frequencies(LO, LOW, HIGH)
    levels = (tone_dbm, tone_dbm, 3 * tone_dbm - 2 * low_oip3_dbm, 3 * tone_dbm - 2 * high_oip3_dbm)
    return TwoToneSpectrum(*(Tone(frequency, complex(amplitude(level)), 50.0) for frequency, level in zip(frequencies, levels)))


def test_two_tone_frequencies_at_60_and_70_mhz():
    assert two_tone_frequencies(LO, LOW, HIGH) == pytest.approx((5.31e9, 5.32e9, 5.30e9, 5.33e9))


@pytest.mark.parametrize("low_oip3, high_oip3", [(10.0, 12.0), (12.0, 10.0)])
def test_fit_keeps_the_lower_side_in_either_order(low_oip3, high_oip3):
    inputs = [-25.0, -19.0]
    spectra = [spectrum(level + 9.0, low_oip3, high_oip3) for level in inputs]
    fit = fit_two_tone(inputs, spectra)
    assert fit.oip3_dbm == pytest.approx(10.0)
    assert fit.iip3_dbm == pytest.approx(1.0)
    assert fit.im3_slope == pytest.approx(3.0)
    assert fit.fundamental_slope == pytest.approx(1.0)

    reversed_fit = fit_two_tone(inputs[::-1], spectra[::-1])
    assert reversed_fit.oip3_dbm == pytest.approx(10.0)


def test_products_on_a_floor_fail_the_slope_check():
    # a constant -40 dBc rises 1 dB per dB, as the integration floor does
    inputs = [-25.0, -19.0]
    spectra = [spectrum(level + 9.0, level + 9.0 + 20.0, level + 9.0 + 20.0) for level in inputs]
    with pytest.raises(MeasurementError, match="small-signal"):
        fit_two_tone(inputs, spectra, slope_tolerance=(0.15, 0.3))


def test_one_side_off_slope_fails_even_when_the_other_holds():
    inputs = [-25.0, -19.0]
    spectra = [spectrum(-16.0, 10.0, 12.0), spectrum(-10.0, 10.0, 15.0)]
    with pytest.raises(MeasurementError, match="small-signal"):
        fit_two_tone(inputs, spectra, slope_tolerance=(0.15, 0.3))


def test_missing_or_broken_levels_fail():
    spectra = [spectrum(-16.0, 10.0, 10.0), spectrum(-10.0, 10.0, 10.0)]
    with pytest.raises(MeasurementError):
        fit_two_tone([-25.0, -19.0, -13.0], spectra)
    with pytest.raises(MeasurementError):
        fit_two_tone([-25.0], spectra[:1])
    with pytest.raises(MeasurementError):
        fit_two_tone([-25.0, math.nan], spectra)
    with pytest.raises(MeasurementError):
        fit_two_tone([-25.0, -25.0], spectra)


def test_cubic_upconverted_two_tone_gives_its_intercept():
    # y = x - c x^3 on the RF pair: each product is 3/4 c A^3 and the
    # output intercept amplitude is sqrt(4 / (3 c))
    c = 0.5
    time = np.arange(0.0, 100e-9 + 1e-15, 2.5e-12)
    inputs, spectra = [], []
    for tone_amplitude in (0.01, 0.02):
        rf = tone_amplitude * (np.cos(2 * np.pi * (LO + LOW) * time) + np.cos(2 * np.pi * (LO + HIGH) * time))
        output = rf - c * rf**3 + 0.02 * np.cos(2 * np.pi * LO * time)
        spectra.append(measure_two_tone(time, output, 0.0, 100e-9, LO, LOW, HIGH, interpolation="cubic"))
        inputs.append(20 * math.log10(tone_amplitude))

    fit = fit_two_tone(inputs, spectra)
    expected = 10 * math.log10((4 / (3 * c)) / (2 * 50) / 1e-3)
    assert fit.oip3_dbm == pytest.approx(expected, abs=0.05)
    assert fit.im3_slope == pytest.approx(3.0, abs=0.02)
    assert spectra[1].low_im3.amplitude == pytest.approx(0.75 * c * 0.02**3, rel=0.01)


def test_window_of_broken_periods_fails():
    time = np.arange(0.0, 100e-9 + 1e-15, 2.5e-12)
    output = 0.01 * np.cos(2 * np.pi * (LO + LOW) * time)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure_two_tone(time, output, 0.0, 75e-9, LO, LOW, HIGH)


def envelope_steps(stop=100e-9, step=2.5e-12):
    # steps that shorten at the envelope's peaks, as the simulator's do
    time = [0.0]
    while time[-1] < stop:
        envelope = abs(math.cos(math.pi * (HIGH - LOW) * time[-1]))
        time.append(time[-1] + step * (1 - 0.5 * envelope))
    time[-1] = stop
    return np.array(time)


def test_cubic_resampling_adds_no_products_on_envelope_steps():
    time = envelope_steps()
    output = 0.01 * (np.cos(2 * np.pi * (LO + LOW) * time) + np.cos(2 * np.pi * (LO + HIGH) * time))
    linear = measure_two_tone(time, output, 0.0, 100e-9, LO, LOW, HIGH)
    cubic = measure_two_tone(time, output, 0.0, 100e-9, LO, LOW, HIGH, interpolation="cubic")

    assert cubic.low_tone.power_dbm == pytest.approx(-30.0, abs=1e-4)
    assert cubic.worst_im3.power_dbm - cubic.low_tone.power_dbm < -130.0
    # linear interpolation turns the step pattern into products 50 dB above that
    assert linear.worst_im3.power_dbm - linear.low_tone.power_dbm > -90.0


def test_unknown_interpolation_or_too_few_samples_fail():
    time = envelope_steps()
    output = 0.01 * np.cos(2 * np.pi * (LO + LOW) * time)
    with pytest.raises(MeasurementError, match="interpolation"):
        measure_two_tone(time, output, 0.0, 100e-9, LO, LOW, HIGH, interpolation="spline")
    with pytest.raises(MeasurementError, match="4"):
        measure_two_tone([0.0, 50e-9, 100e-9], [0.0, 1.0, 0.0], 0.0, 100e-9, LO, LOW, HIGH, interpolation="cubic")
