import math
from pathlib import Path

import numpy as np
import pytest

from upmix.detector import detector_output, detector_power
from upmix.waveform import MeasurementError, Waveform, read_wrdata

CASES = Path(__file__).parent / "cases"
LO = 2 * np.pi * 5.25e9


def tap_waveform(amplitude, phase=0.0, names=("time", "v(tap_p)", "v(tap_n)", "v(det_p)", "v(det_n)")):
    generator = np.random.default_rng(5)
    time = np.concatenate([[0.0], np.cumsum(1e-12 * generator.uniform(0.5, 1.5, 24_000))])
    time = np.append(time[time < 20e-9], 20e-9)
    carrier = amplitude / 2 * np.cos(LO * time + phase)
    columns = [time, 0.6 + carrier, 0.6 - carrier, 0.45 + 0.002 * np.cos(LO * time), np.full_like(time, 0.4)]
    return Waveform(names, np.column_stack(columns[: len(names)]), "synthetic")


def test_tap_carrier_of_known_amplitude():
    # about 1 LSB of residual at the tap
    level = detector_power(tap_waveform(0.9e-3, 0.4), "v(tap_p)", "v(tap_n)", 0.0, 20e-9)
    assert level.amplitude_v == pytest.approx(0.9e-3, rel=1e-3)
    assert level.power_v2 == pytest.approx(0.9e-3**2 / 2, rel=2e-3)
    assert level.tone.phase_deg == pytest.approx(math.degrees(0.4), abs=0.05)


def test_twice_the_amplitude_reads_four_times_the_power():
    single = detector_power(tap_waveform(0.9e-3), "v(tap_p)", "v(tap_n)", 0.0, 20e-9)
    double = detector_power(tap_waveform(1.8e-3), "v(tap_p)", "v(tap_n)", 0.0, 20e-9)
    assert double.power_v2 / single.power_v2 == pytest.approx(4.0, rel=2e-3)


def test_one_side_of_the_tap_reads_a_quarter_of_the_power():
    differential = detector_power(tap_waveform(0.9e-3), "v(tap_p)", "v(tap_n)", 0.0, 20e-9)
    single_ended = detector_power(tap_waveform(0.9e-3), "v(tap_p)", None, 0.0, 20e-9)
    assert single_ended.power_v2 / differential.power_v2 == pytest.approx(0.25, rel=2e-3)


def test_detector_output_mean():
    assert detector_output(tap_waveform(1e-3), "v(det_p)", "v(det_n)", 0.0, 20e-9) == pytest.approx(0.05, abs=1e-6)


def test_power_through_a_written_file(tmp_path):
    waveform = tap_waveform(0.9e-3)
    path = tmp_path / "tap.txt"
    with path.open("w") as stream:
        stream.write(" ".join(waveform.names) + "\n")
        np.savetxt(stream, waveform.columns, fmt="% .8e")
    level = detector_power(read_wrdata(path), "v(tap_p)", "v(tap_n)", 0.0, 20e-9)
    assert level.amplitude_v == pytest.approx(0.9e-3, rel=1e-3)


def test_missing_waveform_fails():
    waveform = tap_waveform(0.9e-3, names=("time", "v(tap_p)"))
    with pytest.raises(MeasurementError, match="no vector 'v\\(tap_n\\)'"):
        detector_power(waveform, "v(tap_p)", "v(tap_n)", 0.0, 20e-9)
    with pytest.raises(MeasurementError, match="no such waveform file"):
        read_wrdata(CASES / "measure_tap_absent.txt")
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(CASES / "measure_missing_column.txt")


def test_window_of_partial_lo_period_fails():
    with pytest.raises(MeasurementError, match="not a whole number"):
        detector_power(tap_waveform(0.9e-3), "v(tap_p)", "v(tap_n)", 0.0, 19.9e-9)
