"""Makes the datasheet's plots from bench run folders; each plot names its run in a footnote.

    python3 doc/plots.py GAIN_RUN FUNCTION_RUN

GAIN_RUN is a gain bench folder (holding sweep0.5 to sweep5), FUNCTION_RUN a function bench folder
(holding function_wave), each as `signoff sim` leaves it, so that its last part names the corner.
The plots are written to doc/.
"""

import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.gain_post import SWEEP_SCALES, SWEEP_TONE  # noqa: E402
from upmix.linearity import output_p1db  # noqa: E402
from upmix.transmit import RATED_AVAILABLE_DBM, measure_transmit  # noqa: E402
from upmix.waveform import read_wrdata, rising_edges  # noqa: E402

HERE = Path(__file__).resolve().parent


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="gray")


def compression(run):
    inputs, outputs = [], []
    for scale in SWEEP_SCALES:
        wave = read_wrdata(run / f"sweep{scale}")
        tone = measure_transmit(wave.time, wave["v(rf_out)"], 10e-9, 30e-9, baseband_frequency=SWEEP_TONE)
        inputs.append(RATED_AVAILABLE_DBM + 20 * math.log10(float(scale)))
        outputs.append(tone.upper.power_dbm)
    point = output_p1db(inputs, outputs)
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(inputs, outputs, "o-", label="upper sideband")
    linear = [point.small_signal_gain_db + level for level in inputs]
    axis.plot(inputs, linear, "--", color="gray", label="small-signal gain")
    axis.plot([point.input_dbm], [point.output_dbm], "s", color="red", label=f"P1dB {point.output_dbm:.1f} dBm")
    axis.set_xlabel("available baseband power per channel (dBm)")
    axis.set_ylabel("output power into 50 ohm (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    footnote(figure, f"extracted mixer core, signoff sim signoff/upmix.toml gain --corner {run.name}, 50 MHz tone; doc/plots.py")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(HERE / "compression.png", dpi=110)


def calibration(run):
    wave = read_wrdata(run / "function_wave")
    code = sum((wave[f"v(code_q{bit})"] > wave["v(code_q5)"].max() / 2) * 2**bit for bit in range(6))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 3.8), sharex=True)
    top.step(wave.time * 1e6, code, where="post")
    top.set_ylabel("code_q")
    top.grid(True, alpha=0.3)
    names = ["cmp_clk", "det_swap", "det_track", "cmp_lower", "cal_done"]
    full = max(wave[f"v({name})"].max() for name in names)
    for offset, name in enumerate(names):
        bottom.plot(wave.time * 1e6, wave[f"v({name})"] / full * 0.8 + 1.1 * offset, lw=0.8)
        bottom.text(-0.02, 1.1 * offset + 0.4, name, fontsize=6, ha="right", va="center")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    footnote(figure, f"extracted mixer core, signoff sim signoff/upmix.toml function --corner {run.name}; doc/plots.py")
    figure.tight_layout(rect=(0.08, 0.04, 1, 1))
    figure.savefig(HERE / "calibration.png", dpi=110)


def detector_levels(run):
    wave = read_wrdata(run / "function_wave")
    vdd = wave["v(code_q5)"].max()
    live = 1e3 * wave["v(xdut.xdet.live)"]
    held = 1e3 * wave["v(xdut.xdet.held)"]
    strobes = rising_edges(wave.time, wave["v(cmp_clk)"], vdd / 2)
    index = np.searchsorted(wave.time, strobes)
    swapped = wave["v(det_swap)"][index] > vdd / 2
    figure, axis = plt.subplots(figsize=(5, 3.0))
    axis.plot(wave.time * 1e6, live, lw=0.6, label="live")
    axis.plot(wave.time * 1e6, held, lw=0.6, label="held")
    axis.plot(strobes[~swapped] * 1e6, live[index][~swapped], "v", ms=4, label="strobe A")
    axis.plot(strobes[swapped] * 1e6, live[index][swapped], "^", ms=4, label="strobe B (swapped)")
    axis.set_xlim(0, wave.time[wave["v(cal_done)"] > vdd / 2][0] * 1e6 + 0.05)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("detector level (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    footnote(figure, f"extracted mixer core, signoff sim signoff/upmix.toml function --corner {run.name}; doc/plots.py")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(HERE / "detector_levels.png", dpi=110)


if __name__ == "__main__":
    compression(Path(sys.argv[1]))
    calibration(Path(sys.argv[2]))
    detector_levels(Path(sys.argv[2]))
