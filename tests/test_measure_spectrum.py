import math
from pathlib import Path

import numpy as np
import pytest

from upmix.spectrum import main, measure_tone, measure_tones, window_mean
from upmix.waveform import MeasurementError


def time_axis(stop, step, seed=1):
    # uneven steps, as a transient run gives
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def test_amplitude_phase_and_power_of_known_tone():
    time = time_axis(100e-9, 1e-12)
    signal = 0.3 * np.cos(2 * np.pi * 5.26e9 * time + math.radians(40.0))
    tone = measure_tone(time, signal, 5.26e9, 0.0, 100e-9)

    assert tone.amplitude == pytest.approx(0.3, rel=1e-3)
    assert tone.phase_deg == pytest.approx(40.0, abs=0.05)
    assert tone.power_w == pytest.approx(0.3**2 / 100, rel=2e-3)
    assert tone.power_dbm == pytest.approx(10 * math.log10(0.3**2 / 100 / 1e-3), abs=0.01)

    doubled = measure_tone(time, 2 * signal, 5.26e9, 0.0, 100e-9)
    assert doubled.power_dbm - tone.power_dbm == pytest.approx(6.02, abs=0.01)


def test_sine_and_negated_sine_have_opposite_phase():
    time = time_axis(100e-9, 1e-12)
    sine = measure_tone(time, np.sin(2 * np.pi * 5.25e9 * time), 5.25e9, 0.0, 100e-9)
    negated = measure_tone(time, -np.sin(2 * np.pi * 5.25e9 * time), 5.25e9, 0.0, 100e-9)
    assert sine.phase_deg == pytest.approx(-90.0, abs=0.05)
    assert negated.phase_deg == pytest.approx(90.0, abs=0.05)


def test_phase_refers_to_absolute_time_zero():
    time = time_axis(200e-9, 1e-12)
    signal = 0.1 * np.cos(2 * np.pi * 10e6 * time + math.radians(40.0))
    tone = measure_tone(time, signal, 10e6, 37e-9, 137e-9)
    assert tone.amplitude == pytest.approx(0.1, rel=1e-4)
    assert tone.phase_deg == pytest.approx(40.0, abs=0.01)


def test_neighbouring_tones_do_not_leak():
    time = time_axis(100e-9, 1e-12)
    signal = 0.2 * np.cos(2 * np.pi * 5.26e9 * time) + 0.002 * np.cos(2 * np.pi * 5.24e9 * time) + 0.05
    upper, image = measure_tones(time, signal, [5.26e9, 5.24e9], 0.0, 100e-9)
    assert upper.amplitude == pytest.approx(0.2, rel=1e-3)
    assert image.amplitude == pytest.approx(0.002, rel=2e-3)


def test_power_scales_with_resistance():
    time = time_axis(100e-9, 1e-11)
    signal = np.cos(2 * np.pi * 10e6 * time)
    at_50 = measure_tone(time, signal, 10e6, 0.0, 100e-9, resistance=50.0)
    at_100 = measure_tone(time, signal, 10e6, 0.0, 100e-9, resistance=100.0)
    assert at_100.power_w == pytest.approx(at_50.power_w / 2, rel=1e-9)


def test_window_tolerance_is_one_part_per_million():
    time = time_axis(200e-9, 1e-11)
    signal = np.cos(2 * np.pi * 10e6 * time)
    measure_tone(time, signal, 10e6, 0.0, 100e-9 * (1 + 5e-7))
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure_tone(time, signal, 10e6, 0.0, 100e-9 * (1 + 5e-6))


@pytest.mark.parametrize(
    "frequency, start, stop",
    [(10e6, 0.0, 95e-9), (10e6, 0.0, 50e-9), (0.0, 0.0, 100e-9), (-10e6, 0.0, 100e-9), (10e6, 100e-9, 0.0)],
)
def test_bad_window_or_frequency_raises(frequency, start, stop):
    time = time_axis(200e-9, 1e-11)
    with pytest.raises(MeasurementError):
        measure_tone(time, np.cos(2 * np.pi * 10e6 * time), frequency, start, stop)


def test_window_beyond_data_raises():
    time = time_axis(100e-9, 1e-11)
    with pytest.raises(MeasurementError, match="outside the data"):
        measure_tone(time, np.cos(2 * np.pi * 10e6 * time), 10e6, 50e-9, 150e-9)


def test_window_mean_removes_whole_periods():
    time = time_axis(200e-9, 1e-11)
    signal = 0.35 + 0.1 * np.cos(2 * np.pi * 10e6 * time)
    assert window_mean(time, signal, 0.0, 200e-9) == pytest.approx(0.35, abs=1e-5)


def test_command_line_prints_tone(capsys):
    case = str(Path(__file__).parent / "cases" / "measure_wrdata_rc.txt")
    assert main([case, "v(in)", "--start", "0", "--stop", "100e-9", "--freq", "10e6"]) == 0
    row = capsys.readouterr().out.splitlines()[1].split()
    assert float(row[1]) == pytest.approx(0.5, rel=1e-3)
    assert float(row[2]) == pytest.approx(-90.0, abs=0.05)

    assert main([case, "v(in)", "--start", "0", "--stop", "95e-9", "--freq", "10e6"]) == 1
    assert "not a whole number" in capsys.readouterr().err
    assert main([case, "v(rf_out)", "--start", "0", "--stop", "100e-9", "--freq", "10e6"]) == 1
