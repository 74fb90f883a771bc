"""Makes the datasheet's plots from the run folders of a whole sign-off run.

    python3 doc/plots.py SPEC_FOLDER "RUN"

SPEC_FOLDER is the spec folder that `signoff run signoff/upmix.toml` leaves (build/signoff/upmix/spec),
and RUN names that run in each plot's footnote. The plots are written to doc/.
"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cal import TRANSMIT_WINDOW  # noqa: E402
from benches.gain_post import SWEEP_SCALES, SWEEP_TONE  # noqa: E402
from benches.model_gain import rated_gain  # noqa: E402
from upmix.benchlog import printed_value  # noqa: E402
from upmix.linearity import output_p1db  # noqa: E402
from upmix.spectrum import measure_tones  # noqa: E402
from upmix.transmit import BASEBAND_FREQUENCY, LO_FREQUENCY, RATED_AVAILABLE_DBM, measure_transmit  # noqa: E402
from upmix.waveform import read_wrdata, rising_edges  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def footnote(figure, text, run):
    figure.text(0.01, 0.01, f"{text}; {run}; doc/plots.py", fontsize=6, color="gray")


def save(figure, name):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(HERE / name, dpi=100)
    plt.close(figure)


def printed(log, name):
    return printed_value(log.read_text(), name)


def compression(spec, run):
    figure, (power, gain) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for corner in CORNERS:
        folder = spec / "gain" / corner
        inputs, outputs = [], []
        for scale in SWEEP_SCALES:
            wave = read_wrdata(folder / f"sweep{scale}")
            tone = measure_transmit(wave.time, wave["v(rf_out)"], 10e-9, 30e-9, baseband_frequency=SWEEP_TONE)
            inputs.append(RATED_AVAILABLE_DBM + 20 * math.log10(float(scale)))
            outputs.append(tone.upper.power_dbm)
        point = output_p1db(inputs, outputs)
        colour = COLOURS[corner]
        power.plot(inputs, outputs, "o-", color=colour, ms=3, label=f"{corner}, OP1dB {point.output_dbm:+.1f} dBm")
        power.plot([point.input_dbm], [point.output_dbm], "s", color=colour, mfc="none")
        gain.plot(inputs, np.subtract(outputs, inputs), "o-", color=colour, ms=3, label=corner)
    power.set_xlabel("available baseband power per channel (dBm)")
    power.set_ylabel("upper sideband into 50 ohm (dBm)")
    gain.set_xlabel("available baseband power per channel (dBm)")
    gain.set_ylabel("conversion gain (dB)")
    for axis in (power, gain):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    footnote(figure, "extracted mixer core, gain bench, 50 MHz tone", run)
    save(figure, "compression.png")


def lowest_cal_sample(spec, corner):
    samples = sorted((spec / "cal").glob(f"{corner}_sample_*"))
    if not samples:
        raise SystemExit(f"no cal samples at {corner} under {spec}")
    return min(samples, key=lambda folder: printed(folder / "command.log", "cs_after_dbc"))


def spectrum(spec, run):
    folder = lowest_cal_sample(spec, "tt")
    wave = read_wrdata(folder / "transmit")
    offsets = np.arange(-6, 7)
    tones = measure_tones(wave.time, wave["v(rf_out)"], list(LO_FREQUENCY + offsets * BASEBAND_FREQUENCY),
                          *TRANSMIT_WINDOW)
    levels = np.array([tone.power_dbm for tone in tones])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    floor = math.floor(levels.min() / 10) * 10
    axis.vlines(offsets * 10, floor, levels, color="tab:blue")
    axis.plot(offsets * 10, levels, "o", color="tab:blue", ms=3)
    upper, carrier, image = levels[offsets == 1][0], levels[offsets == 0][0], levels[offsets == -1][0]
    arrow = {"arrowstyle": "-", "color": "gray", "lw": 0.6}
    axis.annotate(f"upper sideband {upper:.1f} dBm", (10, upper), (18, upper - 4), fontsize=7, arrowprops=arrow)
    axis.annotate(f"carrier {carrier - upper:.1f} dBc", (0, carrier), (-58, carrier + 8), fontsize=7,
                  arrowprops=arrow)
    axis.annotate(f"image {image - upper:.1f} dBc", (-10, image), (-58, image + 12), fontsize=7, arrowprops=arrow)
    axis.set_ylim(floor, upper + 8)
    axis.set_xlabel("offset from the 5.25 GHz LO (MHz)")
    axis.set_ylabel("tone into 50 ohm (dBm)")
    axis.grid(True, alpha=0.3)
    code_i = int(printed(folder / "command.log", "code_i"))
    code_q = int(printed(folder / "command.log", "code_q"))
    footnote(figure, f"extracted mixer core, cal bench {folder.name}, codes {code_i}, {code_q}", run)
    save(figure, "spectrum.png")


def calibration(spec, run):
    wave = read_wrdata(spec / "function" / "tt" / "function_wave")
    vdd = wave["v(code_q5)"].max()
    done = wave.time[wave["v(cal_done)"] > vdd / 2][0]
    code = sum((wave[f"v(code_q{bit})"] > vdd / 2) * 2**bit for bit in range(6))
    live = 1e3 * wave["v(xdut.xdet.live)"]
    held = 1e3 * wave["v(xdut.xdet.held)"]
    strobes = rising_edges(wave.time, wave["v(cmp_clk)"], vdd / 2)
    index = np.searchsorted(wave.time, strobes)
    swapped = wave["v(det_swap)"][index] > vdd / 2
    # the FSM reads the decision at the rising clock edge 20 ns after the strobe
    read = np.minimum(np.searchsorted(wave.time, strobes + 18e-9), len(wave.time) - 1)
    lower = wave["v(cmp_lower)"][read] > vdd / 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True, height_ratios=(1, 2))
    top.step(wave.time * 1e6, code, where="post")
    top.set_ylabel("code_q")
    top.grid(True, alpha=0.3)
    bottom.plot(wave.time * 1e6, live, lw=0.6, label="live")
    bottom.plot(wave.time * 1e6, held, lw=0.6, label="held")
    bottom.plot(strobes[~swapped] * 1e6, live[index][~swapped], "v", ms=4, label="strobe A")
    bottom.plot(strobes[swapped] * 1e6, live[index][swapped], "^", ms=4, label="strobe B, inputs swapped")
    for time, level, said in zip(strobes, live[index], lower):
        bottom.annotate("lower" if said else "not", (time * 1e6, level), (0, -11), textcoords="offset points",
                        fontsize=5, ha="center")
    bottom.set_xlim(0, done * 1e6 + 0.05)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("detector level (mV)")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=6)
    footnote(figure, "extracted mixer core, function bench at tt", run)
    save(figure, "calibration.png")


def model_against_transistors(spec, run):
    model, transistors = [], []
    for corner in CORNERS:
        folder = spec / "model_gain" / corner
        model.append(rated_gain(SimpleNamespace(folder=folder), "model_rated"))
        transistors.append(rated_gain(SimpleNamespace(folder=folder), "transistor_rated"))
    figure, axis = plt.subplots(figsize=(5, 3.2))
    place = np.arange(len(CORNERS))
    axis.bar(place - 0.18, transistors, 0.36, label="transistors, extracted mixer core")
    axis.bar(place + 0.18, model, 0.36, label="Verilog-A model")
    for x, (ours, theirs) in enumerate(zip(model, transistors)):
        axis.text(x, max(ours, theirs) + 0.3, f"{ours - theirs:+.2f} dB", ha="center", fontsize=7)
    axis.axhline(3, color="gray", ls="--", lw=0.8)
    axis.text(-0.45, 3.2, "gain row, at least 3 dB", fontsize=6, color="gray", bbox={"color": "white", "pad": 1})
    axis.set_xticks(place, CORNERS)
    axis.set_ylim(0, max(model + transistors) + 4)
    axis.set_ylabel("conversion gain at the rated input (dB)")
    axis.legend(fontsize=7, loc="upper right", title="model minus transistors above each pair", title_fontsize=6)
    footnote(figure, "model_gain bench, extracted mixer core", run)
    save(figure, "model_gain.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    spec_folder, run_name = Path(sys.argv[1]), sys.argv[2]
    compression(spec_folder, run_name)
    spectrum(spec_folder, run_name)
    calibration(spec_folder, run_name)
    model_against_transistors(spec_folder, run_name)
