"""Coherent single-bin tone measurement."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from upmix.waveform import MeasurementError, read_wrdata, resample_uniform

PERIOD_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Tone:
    frequency: float
    phasor: complex
    resistance: float

    @property
    def amplitude(self) -> float:
        return abs(self.phasor)

    @property
    def phase_deg(self) -> float:
        return math.degrees(math.atan2(self.phasor.imag, self.phasor.real))

    @property
    def power_w(self) -> float:
        return self.amplitude**2 / (2.0 * self.resistance)

    @property
    def power_dbm(self) -> float:
        return dbm_from_watts(self.power_w)


def dbm_from_watts(watts: float) -> float:
    if watts < 0 or not math.isfinite(watts):
        raise MeasurementError(f"power {watts!r} W has no dBm value")
    if watts == 0:
        return -math.inf
    return 10.0 * math.log10(watts / 1e-3)


def watts_from_dbm(dbm: float) -> float:
    return 1e-3 * 10.0 ** (dbm / 10.0)


def whole_periods(frequency: float, start: float, stop: float) -> int:
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"tone frequency {frequency!r} Hz")
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    cycles = frequency * (stop - start)
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > PERIOD_TOLERANCE * cycles:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s holds {cycles:.9g} periods of {frequency:g} Hz, not a whole number"
        )
    return whole


def resample_cubic(time, values, start: float, stop: float, points: int) -> tuple[np.ndarray, np.ndarray]:
    """Four-point Lagrange interpolation onto the grid of resample_uniform.

    Linear interpolation loses up to (pi f h)^2 / 2 of a tone between samples. When the
    simulator's step pattern follows a two-tone envelope, that loss becomes spurious products,
    about -84 dBc with 2.5 ps steps at 5.3 GHz, which the cubic brings under -130 dBc.
    """
    grid, _ = resample_uniform(time, values, start, stop, points)
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]
    if time.size < 4:
        raise MeasurementError(f"{time.size} distinct samples, cubic interpolation needs 4")

    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, time.size - 4)
    nodes = first[:, None] + np.arange(4)
    node_times, node_values = time[nodes], values[nodes]
    samples = np.zeros_like(grid)
    for k in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != k:
                weight *= (grid - node_times[:, m]) / (node_times[:, k] - node_times[:, m])
        samples += weight * node_values[:, k]
    return grid, samples


RESAMPLERS = {"linear": resample_uniform, "cubic": resample_cubic}


def measure_tones(
    time,
    values,
    frequencies: Sequence[float],
    start: float,
    stop: float,
    resistance: float = 50.0,
    points: int | None = None,
    interpolation: str = "linear",
) -> list[Tone]:
    """Phasors are peak values with a cosine reference at t = 0 of the time axis."""
    if interpolation not in RESAMPLERS:
        raise MeasurementError(f"interpolation {interpolation!r}, not one of {', '.join(RESAMPLERS)}")
    if not frequencies:
        raise MeasurementError("no tone frequency given")
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasurementError(f"load resistance {resistance!r} ohm")
    cycles = [whole_periods(frequency, start, stop) for frequency in frequencies]

    # Linear interpolation scales a tone by about 1 - (pi f h)^2 / 3 for a raw
    # step h, so the bench step sets the accuracy near the LO, not this grid.
    if points is None:
        time_array = np.asarray(time, dtype=float)
        raw = int(np.count_nonzero((time_array >= start) & (time_array <= stop)))
        points = max(2 * raw, 8 * max(cycles), 64)
    grid, samples = RESAMPLERS[interpolation](time, values, start, stop, points)

    tones = []
    for frequency in frequencies:
        bin_sum = np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
        tones.append(Tone(frequency, complex(2.0 * bin_sum / points), resistance))
    return tones


def measure_tone(
    time,
    values,
    frequency: float,
    start: float,
    stop: float,
    resistance: float = 50.0,
    points: int | None = None,
) -> Tone:
    return measure_tones(time, values, [frequency], start, stop, resistance, points)[0]


def window_mean(time, values, start: float, stop: float, points: int | None = None) -> float:
    if points is None:
        time_array = np.asarray(time, dtype=float)
        points = max(2 * int(np.count_nonzero((time_array >= start) & (time_array <= stop))), 64)
    _, samples = resample_uniform(time, values, start, stop, points)
    return float(np.mean(samples))


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m upmix.spectrum", description="Tone phasors from a wrdata file.")
    parser.add_argument("file")
    parser.add_argument("vector")
    parser.add_argument("--negative", help="vector subtracted from VECTOR for a differential signal")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--stop", type=float, required=True, help="window stop (s)")
    parser.add_argument("--freq", type=float, action="append", required=True, help="tone frequency (Hz), repeatable")
    parser.add_argument("--load", type=float, default=50.0, help="resistance for power (ohm)")
    parser.add_argument("--points", type=int, help="uniform grid points in the window")
    arguments = parser.parse_args(argv)

    try:
        waveform = read_wrdata(arguments.file)
        signal = waveform.differential(arguments.vector, arguments.negative)
        tones = measure_tones(
            waveform.time, signal, arguments.freq, arguments.start, arguments.stop, arguments.load, arguments.points
        )
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'frequency_hz':>16} {'amplitude_v':>14} {'phase_deg':>10} {'power_dbm':>10}")
    for tone in tones:
        print(f"{tone.frequency:16.9e} {tone.amplitude:14.6e} {tone.phase_deg:10.3f} {tone.power_dbm:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
