import pytest

from upmix.benchlog import printed_value, read_log
from upmix.waveform import MeasurementError


def test_value_read_exactly():
    log = "x = 1\nport_v_re = -2.5e-3\nport_v_im = 0.25\n"
    assert printed_value(log, "port_v_re") == -2.5e-3
    assert printed_value(log, "port_v_im") == 0.25


def test_missing_repeated_or_garbled_value_fails():
    with pytest.raises(MeasurementError):
        printed_value("other = 1\n", "port_v_re")
    with pytest.raises(MeasurementError):
        printed_value("a = 1\na = 2\n", "a")
    with pytest.raises(MeasurementError):
        printed_value("a = 1.2.3\n", "a")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_log(tmp_path)
    (tmp_path / "run.log").write_text("a = 3\n")
    assert printed_value(read_log(tmp_path), "a") == 3
