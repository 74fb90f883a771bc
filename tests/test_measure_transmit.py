import math

import numpy as np
import pytest

from upmix.transmit import (
    RATED_AVAILABLE_DBM,
    RATED_EMF_PEAK_V,
    available_power_w,
    conversion_gain_db,
    emf_peak_for_dbm,
    emf_peak_for_output,
    equivalent_offset_mv,
    measure_transmit,
    sideband_frequencies,
    suppression_from_offset_dbc,
    voltage_gain,
)
from upmix.waveform import MeasurementError

LO = 2 * np.pi * 5.25e9
BASEBAND = 2 * np.pi * 10e6


def time_axis(stop=100e-9, step=1e-12, seed=2):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def transmitter(time, gain=1.0, offset_i=0.0, offset_q=0.0, swap=False):
    # the Q cell's outputs are crossed, so the sum is I LO_I - Q LO_Q
    channel_i = RATED_EMF_PEAK_V * np.cos(BASEBAND * time) + offset_i
    channel_q = RATED_EMF_PEAK_V * np.sin(BASEBAND * time) + offset_q
    if swap:
        channel_i, channel_q = channel_q, channel_i
    return gain * (channel_i * np.cos(LO * time) - channel_q * np.sin(LO * time))


def test_rated_available_power():
    assert available_power_w(0.126, 50.0) == pytest.approx(39.69e-6, rel=1e-9)
    assert RATED_AVAILABLE_DBM == pytest.approx(-17.023, abs=1e-3)
    assert 10 * math.log10(available_power_w(0.126, 50.0) / 1e-3) == pytest.approx(-14.013, abs=1e-3)
    assert emf_peak_for_dbm(RATED_AVAILABLE_DBM) == pytest.approx(0.126, rel=1e-12)


def test_sideband_frequencies():
    assert sideband_frequencies() == pytest.approx((5.26e9, 5.25e9, 5.24e9))


def test_offset_gives_known_carrier_phasor_and_suppression():
    time = time_axis()
    spectrum = measure_transmit(time, transmitter(time, 1.5, 9e-3, -14e-3), 0.0, 100e-9)

    assert spectrum.upper.amplitude == pytest.approx(1.5 * 0.126, rel=1e-3)
    assert spectrum.carrier.amplitude == pytest.approx(1.5 * math.hypot(9e-3, 14e-3), rel=1e-3)
    assert spectrum.carrier.phase_deg == pytest.approx(math.degrees(math.atan2(-14e-3, 9e-3)), abs=0.1)

    assert spectrum.equivalent_offset_mv == pytest.approx(math.hypot(9.0, 14.0), rel=1e-3)
    expected_dbc = 20 * math.log10(126.0 / math.hypot(9.0, 14.0))
    assert spectrum.carrier_suppression_dbc == pytest.approx(expected_dbc, abs=0.01)
    assert suppression_from_offset_dbc(spectrum.equivalent_offset_mv) == pytest.approx(expected_dbc, abs=0.01)
    assert spectrum.sideband_rejection_db > 80


def test_offset_on_q_alone_leads_by_quarter_turn_against_i():
    time = time_axis()
    only_i = measure_transmit(time, transmitter(time, 1.0, 5e-3, 0.0), 0.0, 100e-9)
    only_q = measure_transmit(time, transmitter(time, 1.0, 0.0, 5e-3), 0.0, 100e-9)
    assert only_i.carrier.phase_deg == pytest.approx(0.0, abs=0.1)
    assert only_q.carrier.phase_deg == pytest.approx(90.0, abs=0.1)


def test_swapped_i_and_q_give_the_lower_sideband():
    time = time_axis()
    wanted = measure_transmit(time, transmitter(time) + 1e-3 * np.cos((LO - BASEBAND) * time), 0.0, 100e-9)
    swapped = measure_transmit(time, transmitter(time, swap=True) + 1e-3 * np.cos((LO + BASEBAND) * time), 0.0, 100e-9)

    expected_db = 20 * math.log10(0.126 / 1e-3)
    assert wanted.sideband_rejection_db == pytest.approx(expected_db, abs=0.01)
    assert swapped.sideband_rejection_db == pytest.approx(-expected_db, abs=0.01)


def test_conversion_gain_from_upper_sideband():
    # -9 dBm in 50 ohm is 112.2 mV peak
    time = time_axis()
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-9 / 10))
    spectrum = measure_transmit(time, transmitter(time, amplitude / 0.126), 0.0, 100e-9)

    assert spectrum.upper.power_dbm == pytest.approx(-9.0, abs=0.01)
    assert spectrum.conversion_gain_db() == pytest.approx(-9.0 + 17.023, abs=0.01)
    assert spectrum.conversion_gain_both_db() == pytest.approx(-9.0 + 17.023 - 3.010, abs=0.01)
    assert conversion_gain_db(-9.0, -20.0) == pytest.approx(11.0)


def test_offset_without_upper_sideband_raises():
    with pytest.raises(MeasurementError):
        equivalent_offset_mv(1e-3, 0.0)
    with pytest.raises(MeasurementError):
        suppression_from_offset_dbc(0.0)


def test_window_of_partial_baseband_period_raises():
    time = time_axis()
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure_transmit(time, transmitter(time), 0.0, 95e-9)


def test_gain_from_an_offset_step_sets_the_rated_output():
    # the bench's probe: 10 mV more DC on I over offsets of 9 and -14 mV, at a voltage gain of 1.7
    time = time_axis()
    quiet = measure_transmit(time, transmitter(time, 1.7, 9e-3, -14e-3), 0.0, 100e-9)
    probed = measure_transmit(time, transmitter(time, 1.7, 19e-3, -14e-3), 0.0, 100e-9)
    gain = voltage_gain(quiet.carrier.phasor, probed.carrier.phasor, 10e-3)
    assert gain == pytest.approx(1.7, rel=1e-3)
    assert voltage_gain(probed.carrier.phasor, quiet.carrier.phasor, -10e-3) == pytest.approx(1.7, rel=1e-3)

    # -12 dBm in 50 ohm is 79.43 mV peak
    assert emf_peak_for_output(1.0) == pytest.approx(0.07943, rel=1e-3)
    assert emf_peak_for_output(2.0) == pytest.approx(0.07943 / 2, rel=1e-3)
    emf = emf_peak_for_output(gain)
    rated = measure_transmit(time, 1.7 * emf / 0.126 * transmitter(time), 0.0, 100e-9)
    assert rated.upper.power_dbm == pytest.approx(-12.0, abs=0.01)


def test_gain_probe_without_a_step_raises():
    with pytest.raises(MeasurementError):
        voltage_gain(1e-3 + 0j, 1e-3 + 0j, 10e-3)
    with pytest.raises(MeasurementError):
        voltage_gain(0j, 1e-3 + 0j, 0.0)
    with pytest.raises(MeasurementError):
        voltage_gain(0j, complex(math.nan, 0), 10e-3)
    with pytest.raises(MeasurementError):
        emf_peak_for_output(0.0)
    with pytest.raises(MeasurementError):
        emf_peak_for_output(math.nan)
