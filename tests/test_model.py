"""The Verilog-A model against hand-worked answers, in short ngspice runs."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.txrun import compile_model, model_card  # noqa: E402
from upmix.spectrum import measure_tone  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def run_model(folder, parameters, codes=(32, 32), gain=1, track=0, swap=0, baseband=(0.0, 0.0), control=""):
    image = compile_model(folder)
    code_i = " ".join("one" if codes[0] >> bit & 1 else "zero" for bit in range(6))
    code_q = " ".join("one" if codes[1] >> bit & 1 else "zero" for bit in range(6))
    levels = {1: "one", 0: "zero"}
    deck = f"""model test
{model_card("tx", parameters)}
vone one 0 1.2
vzero zero 0 0
vbi bbi 0 {baseband[0]}
vbq bbq 0 {baseband[1]}
nx bbi zero bbq zero {code_i} {code_q} one {levels[gain]} {levels[track]} {levels[swap]} rf live held cmp tx
rload rf 0 50
.control
{control}
.endc
.end
"""
    (folder / "model.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {image}\n")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in VALUE.findall(result.stdout) if name in ("live", "held", "cmp")}


LEVELS = """
tran 1n 60n
meas tran live find v(live) at=59n
meas tran held find v(held) at=59n
meas tran cmp find v(cmp) at=59n
"""

DETECTOR = {"rf": 0, "l0_re": 3.0, "l0_im": 4.0, "gain_step": 25.0, "sat_high": 10.0, "sat_low": 50.0,
            "dead_zone": 0.0, "offset": 0.0, "level_scale": 1e-3}


def test_square_law_in_each_gain(tmp_path):
    # |L|^2 = 25 mV^2: 25 mV in low gain, 625 mV in high gain
    assert run_model(tmp_path, DETECTOR, gain=0, control=LEVELS)["live"] == pytest.approx(0.025, rel=1e-3)
    assert run_model(tmp_path, DETECTOR, gain=1, control=LEVELS)["live"] == pytest.approx(0.625, rel=1e-3)


def test_saturation_clips_each_gain(tmp_path):
    clipped = dict(DETECTOR, sat_high=4.0, sat_low=2.0)
    assert run_model(tmp_path, clipped, gain=1, control=LEVELS)["live"] == pytest.approx(0.4, rel=1e-3)
    assert run_model(tmp_path, clipped, gain=0, control=LEVELS)["live"] == pytest.approx(0.004, rel=1e-3)


def test_code_slopes_and_bit_errors(tmp_path):
    # code_i 33 adds a_i = 1 mV and bit 0's error 0.5j: L = 4 + 4.5j
    slopes = dict(DETECTOR, ai_re=1.0, ai_im=0.0, aq_re=0.0, aq_im=2.0, ei0_re=0.0, ei0_im=0.5)
    level = run_model(tmp_path, slopes, codes=(33, 32), gain=0, control=LEVELS)["live"]
    assert level == pytest.approx(1e-3 * (16 + 20.25), rel=1e-3)
    # code_q 31 takes 2 mV off the imaginary part and sets bits 0 to 4: L = 3 + 2j
    level = run_model(tmp_path, dict(slopes, ei0_im=0.0), codes=(32, 31), gain=0, control=LEVELS)["live"]
    assert level == pytest.approx(1e-3 * 13, rel=1e-3)


def test_comparator_offset_follows_swap(tmp_path):
    offset = dict(DETECTOR, dead_zone=0.1, offset=0.3)
    # tracked, so held equals live and only the dead zone and offset remain, in high-gain volts
    plain = run_model(tmp_path, offset, track=1, swap=0, control=LEVELS)
    swapped = run_model(tmp_path, offset, track=1, swap=1, control=LEVELS)
    assert plain["held"] == pytest.approx(plain["live"], rel=1e-4)
    assert plain["cmp"] == pytest.approx(-1e-3 * 25 * 0.4, rel=1e-2)
    assert swapped["cmp"] == pytest.approx(-1e-3 * 25 * -0.2, rel=1e-2)


def odd_law(value, limit, a1, a3, a5):
    value = np.clip(value, -limit, limit)
    return a1 * value + a3 * value**3 + a5 * value**5


PATH = {"rf": 1, "l0_re": 0.0, "l0_im": 0.0, "a1_mix": 0.25, "a3_mix": 0.6, "a5_mix": -2.0, "xmax_mix": 0.3,
        "a1_tap": 8.0, "a3_tap": -60.0, "a5_tap": -500.0, "xmax_tap": 0.08, "balun": 0.25}
CARRIER = "tran 2p 2n 0 2p\nset wr_singlescale\nset wr_vecnames\nwrdata wave v(rf)"


def carrier_amplitude(folder):
    wave = read_wrdata(folder / "wave")
    return measure_tone(wave.time, wave["v(rf)"], 5.25e9, 2e-9 - 10 / 5.25e9, 2e-9).amplitude


@pytest.mark.parametrize("x", [0.01, 0.2, 0.5])
def test_signal_path_polynomials_and_clamps(tmp_path, x):
    # DC on I gives a carrier of the mixer law's value; 0.5 V is past the mixer clamp (0.3 V),
    # and the mixer's 86 mV there is past the tap clamp (80 mV)
    run_model(tmp_path, PATH, baseband=(x, 0.0), control=CARRIER)
    mix = odd_law(x, 0.3, 0.25, 0.6, -2.0)
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    fundamental = 2 * np.mean(odd_law(mix * np.cos(phase), 0.08, 8.0, -60.0, -500.0) * np.cos(phase))
    assert carrier_amplitude(tmp_path) == pytest.approx(0.25 * fundamental, rel=2e-3)


def test_leakage_lands_at_the_tap_in_millivolts(tmp_path):
    # 3 mV of leakage at the tap is 0.75 mV at rf_out through a balun of 0.25
    run_model(tmp_path, {**PATH, "l0_re": 3.0}, control=CARRIER)
    assert carrier_amplitude(tmp_path) == pytest.approx(0.25 * 3e-3, rel=2e-3)
