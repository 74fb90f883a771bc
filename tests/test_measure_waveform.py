from pathlib import Path

import numpy as np
import pytest

from upmix.spectrum import measure_tone
from upmix.waveform import MeasurementError, read_wrdata, resample_uniform, rising_edges

CASES = Path(__file__).parent / "cases"


def test_ngspice_file_reads_with_names_and_known_tone():
    # v1 is sin(0 0.5 10meg), stepped at 1 ns
    waveform = read_wrdata(CASES / "measure_wrdata_rc.txt")
    assert waveform.names == ("time", "v(in)", "v(out)")
    assert waveform.time[0] == 0.0
    assert waveform.time[-1] == pytest.approx(100e-9)

    tone = measure_tone(waveform.time, waveform["V(IN)"], 10e6, 0.0, 100e-9)
    assert tone.amplitude == pytest.approx(0.5, rel=1e-3)
    assert tone.phase_deg == pytest.approx(-90.0, abs=0.05)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such waveform file"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file_raises():
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(CASES / "measure_empty.txt")


def test_garbled_row_raises_with_its_line():
    with pytest.raises(MeasurementError, match=r":4: unparsed row"):
        read_wrdata(CASES / "measure_garbled_row.txt")


def test_missing_column_raises_with_its_line():
    with pytest.raises(MeasurementError, match=r":4: 2 columns, header has 3"):
        read_wrdata(CASES / "measure_missing_column.txt")


def test_file_without_singlescale_raises():
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        read_wrdata(CASES / "measure_no_singlescale.txt")


def test_file_without_header_raises(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(path)


def test_header_only_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(out)\n")
    with pytest.raises(MeasurementError, match="0 data rows"):
        read_wrdata(path)


def test_non_finite_value_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 1e-9 nan\n")
    with pytest.raises(MeasurementError, match="non-finite"):
        read_wrdata(path)


def test_time_running_backwards_raises(tmp_path):
    path = tmp_path / "two_runs.txt"
    path.write_text(" time v(out)\n 0.0 1.0\n 2e-9 2.0\n 1e-9 3.0\n")
    with pytest.raises(MeasurementError, match="backwards"):
        read_wrdata(path)


def test_missing_vector_raises():
    waveform = read_wrdata(CASES / "measure_wrdata_rc.txt")
    assert "v(out)" in waveform
    assert "v(rf_out)" not in waveform
    with pytest.raises(MeasurementError, match="no vector 'v\\(rf_out\\)'"):
        waveform["v(rf_out)"]


def test_resample_is_linear_and_excludes_stop():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 6.0, 8.0])
    grid, samples = resample_uniform(time, values, 0.5, 3.5, 6)
    assert grid == pytest.approx([0.5, 1.0, 1.5, 2.0, 2.5, 3.0])
    assert samples == pytest.approx(2.0 * grid)


def test_resample_keeps_last_of_repeated_time():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    _, samples = resample_uniform(time, values, 1.0, 2.0, 4)
    assert samples == pytest.approx([1.0, 1.0, 1.0, 1.0])


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0)])
def test_resample_window_outside_data_raises(start, stop):
    with pytest.raises(MeasurementError):
        resample_uniform([0.0, 4.0], [0.0, 1.0], start, stop, 8)


def test_rising_edges_only_and_interpolated():
    # 0 to 1 V pulses rising at 10 and 50 ns with 2 ns edges, falling at 30 and 70 ns
    time = np.array([0, 10, 12, 30, 32, 50, 52, 70, 72, 80]) * 1e-9
    level = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    edges = rising_edges(time, level, 0.25)
    assert edges == pytest.approx([10.5e-9, 50.5e-9], abs=1e-15)


def test_rising_edges_none_and_mismatched_input():
    assert rising_edges(np.arange(4.0), np.ones(4), 0.5).size == 0
    with pytest.raises(MeasurementError, match="shape"):
        rising_edges(np.arange(4.0), np.ones(3), 0.5)
