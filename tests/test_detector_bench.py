import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("detector_bench", ROOT / "benches" / "detector_post.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

COMMON_MODE = {"tap_5mv_mv": "5.0", "cm_level_step_mv": "1.5", "cm_tap_mv": "5.0",
               "cm_tap_differential_mv": "0"}
FAR_TRACKS = {"track_start_hi_mv": "300", "track_start_lo_mv": "-310",
              "held_error_hi_mv": "-0.42", "held_error_lo_mv": "0.85"}


def test_common_mode_rejection_of_known_ratio():
    # 150 mV differential against 1.5 mV common mode is a power ratio of 100
    assert bench.common_mode_rejection(COMMON_MODE, 150.0) == pytest.approx(20.0, abs=1e-9)


def test_differential_residue_is_taken_off():
    # 0.5 mV differential at 6 mV per LSB squared adds 1.5 mV, leaving 1.5 mV of 3
    numbers = dict(COMMON_MODE, cm_level_step_mv="3.0", cm_tap_differential_mv="0.5")
    assert bench.common_mode_rejection(numbers, 150.0) == pytest.approx(20.0, abs=1e-9)


def test_common_mode_rejection_compares_at_the_same_power():
    # a common-mode carrier 4 % high is taken back to 5 mV before the ratio
    numbers = dict(COMMON_MODE, cm_tap_mv="5.2", cm_level_step_mv=str(1.5 * 1.04**2))
    assert bench.common_mode_rejection(numbers, 150.0) == pytest.approx(20.0, abs=1e-9)


def test_common_mode_gain_reads_negative():
    numbers = dict(COMMON_MODE, cm_level_step_mv="300")
    assert bench.common_mode_rejection(numbers, 150.0) == pytest.approx(-3.0103, abs=1e-4)


def test_level_falling_with_common_mode_counts_as_its_size():
    numbers = dict(COMMON_MODE, cm_level_step_mv="-1.5")
    assert bench.common_mode_rejection(numbers, 150.0) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("name", sorted(COMMON_MODE))
def test_common_mode_value_missing_fails(name):
    numbers = {key: value for key, value in COMMON_MODE.items() if key != name}
    with pytest.raises(bench.BenchError, match=name):
        bench.common_mode_rejection(numbers, 150.0)


def test_common_mode_value_garbled_fails():
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.common_mode_rejection(dict(COMMON_MODE, cm_level_step_mv="$&cm_step"), 150.0)


def test_carrier_off_its_schedule_fails():
    with pytest.raises(bench.BenchError, match="scheduled"):
        bench.common_mode_rejection(dict(COMMON_MODE, tap_5mv_mv="10.0"), 150.0)
    with pytest.raises(bench.BenchError, match="scheduled"):
        bench.common_mode_rejection(dict(COMMON_MODE, cm_tap_mv="2.5"), 150.0)


def test_differential_residue_in_the_burst_fails():
    with pytest.raises(bench.BenchError, match="carries"):
        bench.common_mode_rejection(dict(COMMON_MODE, cm_tap_differential_mv="1.5"), 150.0)


def test_level_change_within_the_residue_fails():
    numbers = dict(COMMON_MODE, cm_level_step_mv="0", cm_tap_differential_mv="0.5")
    with pytest.raises(bench.BenchError, match="residue"):
        bench.common_mode_rejection(numbers, 150.0)


def test_held_errors_keep_their_sides_and_signs():
    assert bench.held_errors(FAR_TRACKS) == (-0.42, 0.85)


def test_track_from_near_the_live_level_fails():
    with pytest.raises(bench.BenchError, match="far tracks"):
        bench.held_errors(dict(FAR_TRACKS, track_start_lo_mv="-20"))
    with pytest.raises(bench.BenchError, match="far tracks"):
        bench.held_errors(dict(FAR_TRACKS, track_start_hi_mv="-300"))


@pytest.mark.parametrize("name", sorted(FAR_TRACKS))
def test_held_value_missing_fails(name):
    numbers = {key: value for key, value in FAR_TRACKS.items() if key != name}
    with pytest.raises(bench.BenchError, match=name):
        bench.held_errors(numbers)


def test_log_lines_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\ncm_tap_mv = 4.98\nheld_error_hi_mv = -0.4\n")
    assert bench.read_numbers(log) == {"cm_tap_mv": "4.98", "held_error_hi_mv": "-0.4"}
