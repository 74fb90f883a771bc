"""Replay of the calibration FSM around the behavioural detector."""

import cmath
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("replay", ROOT / "benches" / "fsm" / "replay.py")
replay = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(replay)

DETECTOR = {"gain_step": 5.0119, "dead_zone": 0.5, "offset": 0.3, "sat_low": 50.0, "sat_high": 10.0}


def null_of(l0, a_i, a_q):
    det = a_i.real * a_q.imag - a_q.real * a_i.imag
    x = (-l0.real * a_q.imag + a_q.real * l0.imag) / det
    y = (-a_i.real * l0.imag + a_i.imag * l0.real) / det
    return 32 + x, 32 + y


@pytest.mark.parametrize(
    "l0, a_i, a_q",
    [
        (-7.3 + 12.6j, 1.0 + 0.0j, 1.0j),
        (21.4 - 9.7j, 0.9 * cmath.exp(0.3j), 1.1j * cmath.exp(0.3j)),
    ],
)
def test_known_null_within_one_lsb(l0, a_i, a_q):
    null_i, null_q = null_of(l0, a_i, a_q)
    code_i, code_q, cal_time_us = replay.find_codes(l0, a_i, a_q, DETECTOR)
    assert abs(code_i - round(null_i)) <= 1
    assert abs(code_q - round(null_q)) <= 1
    assert 0.0 < cal_time_us <= 10.0


def test_exact_with_ideal_comparator():
    ideal = dict(DETECTOR, dead_zone=0.0, offset=0.0, sat_low=900.0, sat_high=900.0)
    assert replay.find_codes(-13.0 + 27.0j, 1.0, 1.0j, ideal)[:2] == (45, 5)


@pytest.mark.parametrize("error, expected_i", [(1.0, 44), (-1.0, 46)])
def test_bit_error_moves_the_best_code(error, expected_i):
    # Bit 3 is set at 44, 45 and 46 but not at 32, so its error shifts the null by one code.
    ideal = dict(DETECTOR, dead_zone=0.0, offset=0.0, sat_low=900.0, sat_high=900.0)
    errors_i = [0.0, 0.0, 0.0, error, 0.0, 0.0]
    found = replay.find_codes(-13.0 + 27.0j, 1.0, 1.0j, ideal, bit_errors=(errors_i, [0.0] * 6))
    assert found[:2] == (expected_i, 5)


def test_bit_errors_of_the_wrong_length_fail():
    with pytest.raises(ValueError):
        replay.find_codes(1.0 + 1.0j, 1.0, 1.0j, DETECTOR, bit_errors=([0.0] * 5, [0.0] * 6))


@pytest.mark.parametrize(
    "l0, a_i, a_q, det",
    [
        (1.0 + 1.0j, 1.0, 1.0j, {k: v for k, v in DETECTOR.items() if k != "offset"}),
        ("1+1j", 1.0, 1.0j, DETECTOR),
        (complex("nan"), 1.0, 1.0j, DETECTOR),
        (1.0 + 1.0j, 1.0, 1.0j, dict(DETECTOR, gain_step="5")),
        (1.0 + 1.0j, 1.0, 0.0, DETECTOR),
        (1.0 + 1.0j, 1.0, 1.0j, None),
        (5000.0, 1.0, 1.0j, DETECTOR),
    ],
)
def test_missing_or_garbled_input_fails(l0, a_i, a_q, det):
    with pytest.raises(ValueError):
        replay.find_codes(l0, a_i, a_q, det)


def test_garbled_plusarg_fails_in_the_simulator(monkeypatch):
    monkeypatch.setattr(replay, "_plusargs", lambda *args: ["+l0_re=12a4"])
    with pytest.raises(replay.ReplayError):
        replay.find_codes(1.0, 1.0, 1.0j, DETECTOR)
