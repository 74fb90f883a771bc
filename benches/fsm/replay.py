"""Replay of the calibration search: the real cal_fsm in Icarus around the behavioural detector."""

import math
import re
import subprocess
import tempfile
from collections.abc import Mapping
from numbers import Number
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCES = [HERE.parent.parent / "rtl" / "cal_fsm.sv", HERE / "leak_detector.sv", HERE / "replay_tb.sv"]

# plusargs carry millionths as integers of at most 9 digits
SCALE = 1_000_000
LIMIT = 999.0

DETECTOR_KEYS = ("gain_step", "dead_zone", "offset", "sat_low", "sat_high")

RESULT = re.compile(r"^replay (\w+) = (-?[0-9.]+)$", re.MULTILINE)


class ReplayError(RuntimeError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Number) or isinstance(value, complex):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or abs(value) > LIMIT:
        raise ValueError(f"{name} = {value} is not finite or exceeds {LIMIT}")
    return value


def _phasor(name, value):
    if isinstance(value, bool) or not isinstance(value, Number):
        raise ValueError(f"{name} must be a complex number, not {value!r}")
    value = complex(value)
    return _number(name + ".real", value.real), _number(name + ".imag", value.imag)


def _plusargs(l0, a_i, a_q, det, bit_errors=None):
    if not isinstance(det, Mapping):
        raise ValueError("det must map " + ", ".join(DETECTOR_KEYS))
    values = {}
    for key, phasor in (("l0", l0), ("ai", a_i), ("aq", a_q)):
        values[key + "_re"], values[key + "_im"] = _phasor(key, phasor)
    for key in DETECTOR_KEYS:
        try:
            values[key] = _number(key, det[key])
        except KeyError:
            raise ValueError(f"det has no {key}") from None
    if abs(complex(a_i)) == 0.0 or abs(complex(a_q)) == 0.0:
        raise ValueError("a_i and a_q must be non-zero")
    if values["gain_step"] <= 1.0 or values["sat_low"] <= 0.0 or values["sat_high"] <= 0.0:
        raise ValueError("gain_step must exceed 1 and both saturation levels must be positive")
    if values["dead_zone"] < 0.0:
        raise ValueError("dead_zone must not be negative")
    if bit_errors is not None:
        errors_i, errors_q = bit_errors
        if len(errors_i) != 6 or len(errors_q) != 6:
            raise ValueError("bit_errors holds six phasors for each DAC")
        for bit in range(6):
            values[f"ei{bit}_re"], values[f"ei{bit}_im"] = _phasor(f"ei{bit}", errors_i[bit])
            values[f"eq{bit}_re"], values[f"eq{bit}_im"] = _phasor(f"eq{bit}", errors_q[bit])
    return [f"+{key}={round(value * SCALE)}" for key, value in values.items()]


def _run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise ReplayError(f"{command[0]} failed ({result.returncode}): {result.stdout}{result.stderr}")
    return result.stdout


def find_codes(l0, a_i, a_q, det, work=None, bit_errors=None):
    """Codes the FSM finds for leakage L = l0 + (code_i - 32) a_i + (code_q - 32) a_q.

    l0, a_i and a_q are complex phasors in mV peak at the tap (a_i and a_q per LSB). det maps
    gain_step (high over low gain, as a power ratio), dead_zone and offset (mV^2 of leakage
    referred to high gain) and sat_low and sat_high (leakage amplitude in mV where each gain clips).
    bit_errors, if given, is a pair of six phasors each (I, then Q, LSB first): the error of each
    DAC bit's own step against its ideal share of a_i or a_q, applied where the bit differs from
    its state at code 32.
    Returns (code_i, code_q, cal_time_us), the time counted from reset release to cal_done.
    """
    plusargs = _plusargs(l0, a_i, a_q, det, bit_errors)
    for source in SOURCES:
        if not source.is_file():
            raise ReplayError(f"missing source {source}")

    with tempfile.TemporaryDirectory(prefix="replay_", dir=work) as folder:
        image = Path(folder) / "replay.vvp"
        _run(["iverilog", "-g2012", "-s", "replay_tb", "-o", str(image)] + [str(s) for s in SOURCES], folder)
        output = _run(["vvp", "-n", str(image)] + plusargs, folder)

    figures = {}
    for name, value in RESULT.findall(output):
        if name in figures:
            raise ReplayError(f"replay printed {name} twice")
        figures[name] = float(value)
    expected = ("code_i", "code_q", "cal_time_us", "timing_errors", "keep_errors")
    if any(name not in figures for name in expected):
        raise ReplayError(f"replay output incomplete: {output}")
    if figures["timing_errors"] or figures["keep_errors"]:
        raise ReplayError(f"replay broke the detector's timing or keep rule: {output}")
    return int(figures["code_i"]), int(figures["code_q"]), figures["cal_time_us"]
