"""Calibration search in d_cosim around the model, and the fsm bench's pass rules."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import fsm_bench  # noqa: E402
from benches.fsm import model_search  # noqa: E402
from upmix.waveform import Waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"

# null at (45, 5), no saturation, no dead zone
IDEAL = {"l0_re": -13.0, "l0_im": 27.0, "ai_re": 1.0, "ai_im": 0.0, "aq_re": 0.0, "aq_im": 1.0,
         "gain_step": 26.79, "sat_low": 900.0, "sat_high": 900.0, "dead_zone": 0.0, "offset": 0.0}


# parameter checks

@pytest.mark.parametrize("key", ["l0_re", "aq_im", "gain_step", "dead_zone", "offset"])
def test_missing_parameter_fails(key, tmp_path):
    parameters = {name: value for name, value in IDEAL.items() if name != key}
    with pytest.raises(ValueError, match=key):
        model_search.find_codes(parameters, tmp_path)
    assert not (tmp_path / "search.sp").exists()


@pytest.mark.parametrize("key, value", [
    ("gain_step", "26.79"), ("sat_low", float("nan")), ("l0_re", float("inf")), ("dead_zone", True),
    ("ai_re", 1 + 2j), ("sat_high", 5e4), ("gain_step", 1.0), ("dead_zone", -0.1), ("sat_low", 0.0),
    ("blind", 2), ("blind", 1.0),
])
def test_garbled_parameter_fails(key, value, tmp_path):
    with pytest.raises(ValueError):
        model_search.find_codes(dict(IDEAL, **{key: value}), tmp_path)


@pytest.mark.parametrize("key", ["gainstep", "rf", "vhigh"])
def test_unknown_parameter_fails(key, tmp_path):
    with pytest.raises(ValueError, match=key):
        model_search.find_codes(dict(IDEAL, **{key: 1.0}), tmp_path)


def test_zero_step_fails(tmp_path):
    with pytest.raises(ValueError):
        model_search.find_codes(dict(IDEAL, aq_im=0.0), tmp_path)


def test_parameters_not_a_dict_fail(tmp_path):
    with pytest.raises(ValueError):
        model_search.find_codes(list(IDEAL.items()), tmp_path)


@pytest.mark.parametrize("count", [0, model_search.MAX_COPIES + 1])
def test_batch_size_is_bounded(count, tmp_path):
    with pytest.raises(ValueError):
        model_search.run_searches([IDEAL] * count, tmp_path)


# reading a run

def wave(done_at=5e-6, code_i=44, code_q=5, end=8e-6, unknown_bit=None, moved_at=None):
    """Waveform of one copy whose codes step from 32 to the given ones at 1 us, cal_done rising
    over one 0.5 ns edge centred on done_at."""
    time = np.unique(np.concatenate([np.linspace(0, end, 801), [done_at - 0.25e-9, done_at + 0.25e-9]]))
    high = model_search.VHIGH
    columns = {"time": time}
    for axis, code in (("i", code_i), ("q", code_q)):
        for bit in range(6):
            level = np.where(time < 1e-6, (32 >> bit) & 1, (code >> bit) & 1) * high
            if unknown_bit == (axis, bit):
                level = np.where(time > 7e-6, high / 2, level)
            if moved_at is not None and (axis, bit) == ("i", 0):
                level = np.where(time > moved_at, high - level, level)
            columns[f"v(s0_c{axis}{bit})"] = level
    columns["v(s0_done)"] = np.interp(time, [0, done_at - 0.25e-9, done_at + 0.25e-9, end], [0, 0, high, high])
    columns["v(s0_en)"] = np.where(time < done_at, high, 0.0)
    names = tuple(columns)
    return Waveform(names, np.column_stack([columns[name] for name in names]), "synthetic")


def test_read_search_known_answer():
    search = model_search.read_search(wave(), 0)
    assert (search.code_i, search.code_q, search.problem) == (44, 5, "")
    assert search.cal_time_us == pytest.approx(5.0 - model_search.RELEASE * 1e6, abs=1e-6)


def test_read_search_keeps_the_axes_apart():
    search = model_search.read_search(wave(code_i=5, code_q=45), 0)
    assert (search.code_i, search.code_q) == (5, 45)


def test_read_search_unknown_bit_fails():
    assert "unknown" in model_search.read_search(wave(unknown_bit=("q", 3)), 0).problem


def test_read_search_codes_moving_after_cal_done_fail():
    assert "moved" in model_search.read_search(wave(moved_at=6e-6), 0).problem


def test_read_search_no_cal_done_fails():
    late = model_search.RELEASE + (model_search.CYCLE_LIMIT + 2) * model_search.PERIOD
    assert "no cal_done" in model_search.read_search(wave(done_at=late, end=late + 1e-6), 0).problem


# one real search

def test_ideal_search_finds_the_null(tmp_path):
    code_i, code_q, cal_time_us = model_search.find_codes(IDEAL, tmp_path)
    assert (code_i, code_q) == (45, 5)
    assert 5.0 < cal_time_us < 10.0


# bench rules

@pytest.mark.parametrize("got, position, rule, ok", [
    (40, 40.4, fsm_bench.NEAR, True), (41, 40.4, fsm_bench.NEAR, True), (39, 40.4, fsm_bench.NEAR, True),
    (42, 40.4, fsm_bench.NEAR, False), (38, 40.4, fsm_bench.NEAR, False),
    (0, -3.2, fsm_bench.NEAR, True), (1, -3.2, fsm_bench.NEAR, False),
    (63, 65.0, fsm_bench.NEAR, True), (62, 65.0, fsm_bench.NEAR, False),
    (40, 40.0, fsm_bench.EXACT, True), (41, 40.0, fsm_bench.EXACT, False),
    (17, 17.5, fsm_bench.TIE, True), (18, 17.5, fsm_bench.TIE, True), (16, 17.5, fsm_bench.TIE, False),
    (32, 5.0, fsm_bench.RESET, True), (31, 31.0, fsm_bench.RESET, False),
])
def test_axis_rules(got, position, rule, ok):
    assert fsm_bench.axis_ok(got, position, rule) is ok


def test_verdict_flags_a_slow_search_and_each_axis():
    case = fsm_bench.Case("probe", 40.4, 20.2, (fsm_bench.NEAR, fsm_bench.NEAR))
    assert fsm_bench.verdict(case, model_search.Search(40, 20, 7.9)) == ""
    assert "cal time" in fsm_bench.verdict(case, model_search.Search(40, 20, 10.1))
    assert fsm_bench.verdict(case, model_search.Search(40, 23, 7.9)) == "codes off"
    assert fsm_bench.verdict(case, model_search.Search(43, 20, 7.9)) == "codes off"
    assert fsm_bench.verdict(case, model_search.Search(-1, -1, math.nan, "no cal_done")) == "no cal_done"


def test_case_parameters_put_the_null_where_asked():
    case = fsm_bench.Case("probe", 40.4, 20.2, (fsm_bench.NEAR, fsm_bench.NEAR), a_i=0.95 + 0.12j, a_q=-0.1 + 1.05j)
    parameters = case.parameters()
    null = fsm_bench.null_of(complex(parameters["l0_re"], parameters["l0_im"]),
                             complex(parameters["ai_re"], parameters["ai_im"]),
                             complex(parameters["aq_re"], parameters["aq_im"]))
    assert null == pytest.approx((40.4, 20.2))
    # model_cal's tt figures in codes back in mV at 2.5422 mV a code: 4.224 codes and 0.095 codes^2
    assert parameters["sat_high"] == pytest.approx(10.738, abs=1e-3)
    assert parameters["sat_low"] == pytest.approx(54.774, abs=1e-3)
    assert parameters["dead_zone"] == pytest.approx(0.6140, abs=1e-4)


def test_committed_miss_list_reads():
    names = {case.name for case in fsm_bench.cases()}
    misses = fsm_bench.read_misses(fsm_bench.MISS_LIST, names)
    assert "grid_0_0" in misses and all(misses.values())


@pytest.mark.parametrize("name", ["fsm_misses_no_reason.txt", "fsm_misses_unknown_case.txt", "fsm_misses_absent.txt"])
def test_bad_miss_list_fails(name):
    names = {case.name for case in fsm_bench.cases()}
    with pytest.raises(fsm_bench.BenchError):
        fsm_bench.read_misses(CASES / name, names)
