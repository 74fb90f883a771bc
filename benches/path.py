"""Signal-path block deck: the upper sideband at the mixer load, the tap and rf_out against drive."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.txrun import RF_OPTIONS, RF_STEP, ROOT, run_deck  # noqa: E402
from upmix.modelfit import PathFit, fit_path  # noqa: E402
from upmix.spectrum import measure_tones  # noqa: E402
from upmix.transmit import LO_FREQUENCY  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

RATED_LEG_V = 0.063
PATH_TONE = 50e6
# Scales of the rated drive. At tt each stage is about 1 dB compressed near six times rated, so
# the top scales set the cubic and quintic terms while the lowest stays within 0.1 dB of small
# signal. The largest scale also sets each stage's clamp in the model.
PATH_SCALES = (0.5, 2.0, 3.5, 5.0, 7.0)
# The LO coupling and the tanks have settled by 6 ns; one baseband period follows.
PATH_WINDOW = (6e-9, 6e-9 + 1 / PATH_TONE)

PROBES = ("v(bbi_p)", "v(bbi_n)", "v(mix_p)", "v(mix_n)", "v(drv_p)", "v(drv_n)", "v(rf_out)")


def path_netlist():
    """tx_top's signal path with its code buffers and wire loads, no detector."""
    lines = [
        f".include {ROOT}/spice/tx_top.sp",
        f".include {ROOT}/spice/iq_mixer.sp",
        f".include {ROOT}/benches/tx_drive.inc",
        f".include {ROOT}/benches/tx_codes.inc",
        f".param abb={RATED_LEG_V} fb={PATH_TONE} tbb=0 off_i=0 off_q=0 alo=0.32 flo={LO_FREQUENCY}",
        ".param code_i=32 code_q=32 det_en=0 det_gain=0 det_track=0 det_swap=0",
        "vdd vdd 0 {vdd}",
        "xbias ibn_mix ibn_pre ibn_det ibp_mix ibp_dac_i ibp_dac_q ibp_det vdd 0 bias",
        "xmix bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n mix_p mix_n",
        "+ fi_p fi_n fq_p fq_n ibn_mix ibp_mix vdd 0 iq_mixer",
    ]

    # code buffers, as in tx_top
    for bit in range(6):
        lines.append(f"xbi{bit} ci{bit} cin{bit} vdd 0 buf_inv")
        lines.append(f"xbq{bit} cq{bit} cqn{bit} vdd 0 buf_inv")
    lines += [
        "xdaci fi_p fi_n cin0 cin1 cin2 cin3 cin4 cin5 ibp_dac_i vdd 0 trim_dac",
        "xdacq fq_p fq_n cqn0 cqn1 cqn2 cqn3 cqn4 cqn5 ibp_dac_q vdd 0 trim_dac",
        "xpre mix_p mix_n drv_p drv_n ibn_pre vdd 0 preamp",
        "xbal drv_p drv_n rf_out 0 balun",
        "rload rf_out 0 50",
    ]

    # estimated wire loads, as in tx_top
    for node, load in (("mix", "20f"), ("drv", "30f"), ("fi", "15f"), ("fq", "15f")):
        lines.append(f"cw_{node}_p {node}_p 0 {load}")
        lines.append(f"cw_{node}_n {node}_n 0 {load}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class PathLevels:
    scales: tuple
    baseband: np.ndarray
    mixer: np.ndarray
    tap: np.ndarray
    output: np.ndarray


def path_control(stem, scales):
    control = ["save " + " ".join(PROBES), "set wr_singlescale", "set wr_vecnames"]
    for index, scale in enumerate(scales):
        control += [f"alterparam abb={RATED_LEG_V * scale:.6g}", "reset",
                    f"tran {RF_STEP} {PATH_WINDOW[1] * 1e9:.3f}n 0 {RF_STEP}",
                    f"wrdata {stem}_{index} " + " ".join(PROBES)]
    return "\n".join(control)


def read_levels(folder, stem, scales):
    """Upper-sideband amplitudes (V peak) at each scale, and the baseband tone at the pins."""
    upper = LO_FREQUENCY + PATH_TONE
    columns = {"baseband": [], "mixer": [], "tap": [], "output": []}
    for index in range(len(scales)):
        wave = read_wrdata(Path(folder) / f"{stem}_{index}")
        signals = {
            "baseband": (PATH_TONE, wave.differential("v(bbi_p)", "v(bbi_n)")),
            "mixer": (upper, wave.differential("v(mix_p)", "v(mix_n)")),
            "tap": (upper, wave.differential("v(drv_p)", "v(drv_n)")),
            "output": (upper, wave["v(rf_out)"]),
        }
        for name, (frequency, values) in signals.items():
            tone = measure_tones(wave.time, values, [frequency], *PATH_WINDOW)[0]
            columns[name].append(tone.amplitude)
    return PathLevels(tuple(scales), *(np.array(columns[name]) for name in ("baseband", "mixer", "tap", "output")))


def measure_path(corner, scales=PATH_SCALES, stem="path"):
    """Runs the path deck at the corner and fits the model's signal-path parameters."""
    run_deck(corner, stem, path_netlist(), path_control(stem, scales), options=RF_OPTIONS)
    levels = read_levels(corner.folder, stem, scales)
    return levels, fit_path(levels.baseband, levels.mixer, levels.tap, levels.output)


def print_path(levels, fit: PathFit):
    for scale, baseband, mixer, tap, output in zip(levels.scales, levels.baseband, levels.mixer, levels.tap, levels.output):
        print(f"path scale {scale:g}: baseband {1e3 * baseband:.2f} mV, mixer {1e3 * mixer:.2f} mV, "
              f"tap {1e3 * tap:.2f} mV, rf_out {1e3 * output:.2f} mV")
    for name, value in fit.parameters.items():
        print(f"{name} = {value:.6g}")
    for name, stage in (("mixer", fit.mixer), ("preamp", fit.preamp)):
        print(f"{name}_fit_worst_db = {max(abs(value) for value in stage.residuals_db):.4f}")
    print(f"mixer_fit_rms_db = {fit.mixer.rms_db:.4f}")
    print(f"preamp_fit_rms_db = {fit.preamp.rms_db:.4f}")
    print(f"balun_fit_rms_db = {fit.balun_rms_db:.4f}")
