"""Spur figure of the stability bench: the largest tone left at the stage 2 drains after the kick."""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from upmix.benchlog import printed_value, read_log  # noqa: E402
from upmix.waveform import MeasurementError, read_wrdata, resample_uniform  # noqa: E402

LO_FREQUENCY = 5.25e9
GUARD = 100e6
LOWEST = 100e6
# the lumped inductors end near their 20 GHz self-resonance
HIGHEST = 25e9
RUN_STOP = 60e-9
WINDOW = 45e-9
STEP = 2.5e-12
PADDING = 16
LIVE_AVERAGE = 5e-9

# 4-term Blackman-Harris: sidelobes under -92 dB, main lobe 4 bins (89 MHz over 45 ns) either side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

STAGES = {
    "preamp": ("v(xdut.drv_p)", "v(xdut.drv_n)"),
    "detector": ("v(xdut.xdet.d2_p)", "v(xdut.xdet.d2_n)"),
}

# file name, LO on, detector enabled
RUNS = [
    ("lo1_det1", True, True),
    ("lo1_det0", True, False),
    ("lo0_det1", False, True),
    ("lo0_det0", False, False),
]


@dataclass(frozen=True)
class Spur:
    frequency: float
    amplitude: float
    where: str = ""


def spectrum(time, values, start: float, stop: float, step: float = STEP) -> tuple[np.ndarray, np.ndarray]:
    """Peak amplitude against frequency. A steady tone reads its own amplitude within 0.1 % at
    any frequency, from the window's flat main lobe sampled finely by the zero padding. The
    deck's 5 ps points are joined linearly, which reads 0.4 % low at 7.9 GHz and 2.5 % at 20 GHz."""
    points = int(round((stop - start) / step))
    grid, samples = resample_uniform(time, values, start, stop, points)

    # linear trend out, so settling bias stays near DC
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)

    phase = 2 * np.pi * np.arange(points) / points
    window = sum(((-1) ** k) * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))
    amplitude = 2 * np.abs(np.fft.rfft(samples * window, PADDING * points)) / window.sum()
    frequency = np.fft.rfftfreq(PADDING * points, step)
    return frequency, amplitude


def counted(frequency: np.ndarray, lo_on: bool) -> np.ndarray:
    keep = (frequency > LOWEST) & (frequency <= HIGHEST)
    if lo_on:
        for harmonic in range(1, int(HIGHEST / LO_FREQUENCY) + 2):
            keep &= np.abs(frequency - harmonic * LO_FREQUENCY) >= GUARD
    return keep


def largest_tone(time, values, start: float, stop: float, lo_on: bool) -> Spur:
    """Only local maxima count, so the skirt of a tone inside a guard band never reads as a
    tone at the band's edge."""
    frequency, amplitude = spectrum(time, values, start, stop)
    inner = amplitude[1:-1]
    peak = np.zeros(amplitude.shape, dtype=bool)
    peak[1:-1] = (inner >= amplitude[:-2]) & (inner > amplitude[2:])
    band = counted(frequency, lo_on)
    candidates = np.flatnonzero(peak & band)
    if candidates.size == 0:
        # a flat spectrum has no peak; its highest point stands for the tone
        candidates = np.flatnonzero(band)
    best = candidates[np.argmax(amplitude[candidates])]
    return Spur(float(frequency[best]), float(amplitude[best]))


def worst(spurs: list[Spur]) -> Spur:
    if not spurs:
        raise MeasurementError("no spur measured")
    return max(spurs, key=lambda spur: spur.amplitude)


def run_spurs(path: Path, lo_on: bool, stop: float = RUN_STOP, length: float = WINDOW) -> list[Spur]:
    """Common mode and differential of each stage over the last part of one run."""
    wave = read_wrdata(path)
    if wave.time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: run ends at {wave.time[-1]:g} s, before {stop:g} s")
    spurs = []
    for stage, (positive, negative) in STAGES.items():
        modes = {
            "common mode": 0.5 * (wave[positive] + wave[negative]),
            "differential": wave[positive] - wave[negative],
        }
        for mode, values in modes.items():
            spur = largest_tone(wave.time, values, stop - length, stop, lo_on)
            spurs.append(Spur(spur.frequency, spur.amplitude, f"{stage} {mode}"))
    return spurs


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        everything = []
        for name, lo_on, enabled in RUNS:
            spur = worst(run_spurs(folder / name, lo_on))
            label = f"LO {'on' if lo_on else 'off'}, detector {'enabled' if enabled else 'disabled'}"
            print(f"largest tone with {label}: {spur.where} at {spur.frequency / 1e9:.3f} GHz")
            print(f"spur_{name}_mv = {1e3 * spur.amplitude:.6g}")
            everything.append(spur)
        spur = worst(everything)

        live_op = printed_value(read_log(folder), "live_op_v")
        wave = read_wrdata(folder / "lo0_det1")
        live = wave["v(xdut.xdet.live)"][wave.time >= RUN_STOP - LIVE_AVERAGE]
        if live.size < 2:
            raise MeasurementError("fewer than 2 samples of live at the end of the run")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"spur_ghz = {spur.frequency / 1e9:.4f}")
    print(f"spur_mv = {1e3 * spur.amplitude:.6g}")
    print(f"live_v = {live.mean():.5f}")
    print(f"live_shift_mv = {1e3 * (live.mean() - live_op):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
