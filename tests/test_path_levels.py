import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.path import PATH_TONE, PATH_WINDOW, PROBES, read_levels  # noqa: E402
from upmix.transmit import LO_FREQUENCY  # noqa: E402
from upmix.waveform import MeasurementError  # noqa: E402


def write_level(path, baseband, mixer, tap, output, image=0.0):
    time = np.arange(0.0, PATH_WINDOW[1] + 1e-12, 2.5e-12)
    upper = np.cos(2 * np.pi * (LO_FREQUENCY + PATH_TONE) * time)
    lower = np.cos(2 * np.pi * (LO_FREQUENCY - PATH_TONE) * time)
    tone = np.cos(2 * np.pi * PATH_TONE * time)
    columns = {
        "v(bbi_p)": 0.2 + baseband / 2 * tone, "v(bbi_n)": 0.2 - baseband / 2 * tone,
        "v(mix_p)": 1.2 + mixer / 2 * upper, "v(mix_n)": 1.2 - mixer / 2 * upper,
        "v(drv_p)": 1.2 + tap / 2 * (upper + image * lower), "v(drv_n)": 1.2 - tap / 2 * (upper + image * lower),
        "v(rf_out)": output * upper,
    }
    rows = np.column_stack([time] + [columns[name] for name in PROBES])
    header = " ".join(["time", *PROBES])
    np.savetxt(path, rows, header=header, comments="", fmt="%.12e")


def test_levels_read_each_node_at_its_own_tone(tmp_path):
    write_level(tmp_path / "run_0", 0.063, 0.0134, 0.135, 0.0586, image=0.5)
    write_level(tmp_path / "run_1", 0.252, 0.0526, 0.526, 0.2276)
    levels = read_levels(tmp_path, "run", (0.5, 2.0))
    assert levels.baseband == pytest.approx([0.063, 0.252], rel=1e-3)
    assert levels.mixer == pytest.approx([0.0134, 0.0526], rel=1e-3)
    # the image on the tap is no part of the upper sideband
    assert levels.tap == pytest.approx([0.135, 0.526], rel=1e-3)
    assert levels.output == pytest.approx([0.0586, 0.2276], rel=1e-3)


def test_missing_level_fails(tmp_path):
    write_level(tmp_path / "run_0", 0.063, 0.0134, 0.135, 0.0586)
    with pytest.raises(MeasurementError):
        read_levels(tmp_path, "run", (0.5, 2.0))


def test_short_run_fails(tmp_path):
    write_level(tmp_path / "run_0", 0.063, 0.0134, 0.135, 0.0586)
    lines = (tmp_path / "run_0").read_text().splitlines()
    (tmp_path / "run_0").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        read_levels(tmp_path, "run", (0.5,))
