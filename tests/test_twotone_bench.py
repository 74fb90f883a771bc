import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.twotone import TONE_HIGH, TONE_LEVELS, TONE_LOW, WINDOW, two_tone_fit
from upmix.transmit import LO_FREQUENCY
from upmix.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def time_axis(step=2.5e-12, seed=5):
    # uneven steps, as a transient run gives
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(1.7 * WINDOW[1] / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < WINDOW[1]], WINDOW[1])


def upper_pair(time, amplitude):
    return amplitude * (np.cos(2 * np.pi * (LO_FREQUENCY + TONE_LOW) * time)
                        + np.cos(2 * np.pi * (LO_FREQUENCY + TONE_HIGH) * time))


def write_runs(folder, output_of_level):
    time = time_axis()
    for index, level in enumerate(TONE_LEVELS):
        rows = np.column_stack([time, output_of_level(time, level)])
        np.savetxt(folder / f"twotone_{index}", rows, header="time v(rf_out)", comments="", fmt="%.12e")


def test_cubic_transmitter_gives_its_intercept(tmp_path):
    # y = x - c x^3 with the intercept amplitude sqrt(4 / (3 c)) = 1 V, 10 dBm in 50 ohm
    c = 4.0 / 3.0
    write_runs(tmp_path, lambda time, level: (lambda x: x - c * x**3)(0.8 * upper_pair(time, level)))
    fit = two_tone_fit(tmp_path, "twotone")
    assert fit.oip3_dbm == pytest.approx(10.0, abs=0.1)
    assert fit.im3_slope == pytest.approx(3.0, abs=0.05)


def test_products_on_a_floor_fail(tmp_path):
    # products a constant 45 dB under the tones, as the 10 ps integration floor gives
    floor = 10 ** (-45 / 20)

    def output(time, level):
        products = floor * 0.8 * level * (np.cos(2 * np.pi * (LO_FREQUENCY + 2 * TONE_LOW - TONE_HIGH) * time)
                                          + np.cos(2 * np.pi * (LO_FREQUENCY + 2 * TONE_HIGH - TONE_LOW) * time))
        return 0.8 * upper_pair(time, level) + products

    write_runs(tmp_path, output)
    with pytest.raises(MeasurementError, match="small-signal"):
        two_tone_fit(tmp_path, "twotone")


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such waveform"):
        two_tone_fit(tmp_path, "twotone")
    write_runs(tmp_path, lambda time, level: 0.8 * upper_pair(time, level))
    shutil.copy(CASES / "twotone_garbled.txt", tmp_path / "twotone_1")
    with pytest.raises(MeasurementError, match="unparsed row"):
        two_tone_fit(tmp_path, "twotone")
