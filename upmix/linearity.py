"""Output P1dB and third-order intercept."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from upmix.spectrum import Tone, measure_tones
from upmix.transmit import LO_FREQUENCY, LOAD_OHM
from upmix.waveform import MeasurementError

TONE_LOW = 6e6
TONE_HIGH = 7e6


def _sweep(*columns) -> list[np.ndarray]:
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise MeasurementError("sweep columns differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("non-finite value in the sweep")
    order = np.argsort(arrays[0], kind="stable")
    arrays = [array[order] for array in arrays]
    if np.any(np.diff(arrays[0]) == 0):
        raise MeasurementError("repeated input power in the sweep")
    return arrays


class NoCompression(MeasurementError):
    """The sweep ends before the gain has fallen 1 dB."""


@dataclass(frozen=True)
class CompressionPoint:
    input_dbm: float
    output_dbm: float
    small_signal_gain_db: float


def output_p1db(input_dbm, output_dbm) -> CompressionPoint:
    """The 1 dB drop is referred to the gain at the lowest input, which the sweep must hold
    in the linear region. A mean over several low points would take in compressed ones."""
    inputs, outputs = _sweep(input_dbm, output_dbm)
    if inputs.size < 3:
        raise MeasurementError(f"{inputs.size} sweep points, need the lowest and two around the 1 dB drop")

    gain = outputs - inputs
    small_signal_gain = float(gain[0])
    drop = small_signal_gain - gain

    compressed = np.nonzero(drop[1:] >= 1.0)[0]
    if compressed.size == 0:
        raise NoCompression(f"gain falls at most {drop.max():.2f} dB over the sweep, never 1 dB")
    index = int(compressed[0]) + 1

    # Between the two points the gain, as a ratio, is interpolated against input power: that
    # is a straight line for third-order compression, so a coarse sweep still lands on the point
    ratio = 10 ** (-drop / 20)
    power = 10 ** (inputs / 10)
    target = 10 ** (-1 / 20)
    fraction = (ratio[index - 1] - target) / (ratio[index - 1] - ratio[index])
    input_point = 10 * np.log10(power[index - 1] + fraction * (power[index] - power[index - 1]))
    return CompressionPoint(float(input_point), float(input_point + small_signal_gain - 1.0), small_signal_gain)


def margins_at_output(scales, output_dbm, margins, level_dbm: float) -> tuple[float, dict[str, float]]:
    """Each margin at the drive that gives level_dbm out, and that drive as a scale of the rated one.

    The crossing is found in dB between the two sweep points that bracket the level, and the
    margins, which move about linearly with the drive amplitude, are interpolated there.
    """
    names = list(margins)
    drive, outputs, *columns = _sweep(scales, output_dbm, *(margins[name] for name in names))
    if np.any(drive <= 0):
        raise MeasurementError("drive scale at or below zero in the sweep")
    if outputs[0] >= level_dbm:
        raise MeasurementError(f"the smallest input already gives {outputs[0]:.2f} dBm, at or above {level_dbm} dBm")
    above = np.nonzero(outputs >= level_dbm)[0]
    if above.size == 0:
        raise MeasurementError(f"the sweep never reaches {level_dbm} dBm (largest {outputs.max():.2f} dBm)")
    upper = int(above[0])
    lower = upper - 1

    low_db, high_db = 20 * np.log10(drive[lower]), 20 * np.log10(drive[upper])
    fraction = (level_dbm - outputs[lower]) / (outputs[upper] - outputs[lower])
    scale = float(10 ** ((low_db + fraction * (high_db - low_db)) / 20))
    weight = (scale - drive[lower]) / (drive[upper] - drive[lower])
    return scale, {name: float(column[lower] + weight * (column[upper] - column[lower])) for name, column in zip(names, columns)}


@dataclass(frozen=True)
class InterceptFit:
    oip3_dbm: float
    iip3_dbm: float
    fundamental_slope: float
    im3_slope: float


def fit_oip3(input_dbm, fundamental_dbm, im3_dbm, slope_tolerance: tuple[float, float] = (0.2, 0.5)) -> InterceptFit:
    """Lines of slope 1 and 3 through the sweep, with the free slopes checked."""
    inputs, fundamentals, products = _sweep(input_dbm, fundamental_dbm, im3_dbm)
    if inputs.size < 2:
        raise MeasurementError(f"{inputs.size} sweep points, need at least 2")

    # fixed slopes
    fundamental_offset = float(np.mean(fundamentals - inputs))
    im3_offset = float(np.mean(products - 3.0 * inputs))
    iip3 = (fundamental_offset - im3_offset) / 2.0

    # A sweep that reaches compression or the noise floor bends the
    # lines, so free slopes far from 1 and 3 stop the fit.
    fundamental_slope = float(np.polyfit(inputs, fundamentals, 1)[0])
    im3_slope = float(np.polyfit(inputs, products, 1)[0])
    if abs(fundamental_slope - 1.0) > slope_tolerance[0] or abs(im3_slope - 3.0) > slope_tolerance[1]:
        raise MeasurementError(
            f"slopes {fundamental_slope:.2f} and {im3_slope:.2f}, sweep is not in the small-signal region"
        )
    return InterceptFit(iip3 + fundamental_offset, iip3, fundamental_slope, im3_slope)


def oip3_single_point(fundamental_dbm: float, im3_dbm: float) -> float:
    return fundamental_dbm + (fundamental_dbm - im3_dbm) / 2.0


def two_tone_frequencies(
    lo_frequency: float = LO_FREQUENCY, low: float = TONE_LOW, high: float = TONE_HIGH
) -> tuple[float, float, float, float]:
    """Output tones and IM3 products in the upper sideband: low tone, high tone, low IM3, high IM3."""
    return (
        lo_frequency + low,
        lo_frequency + high,
        lo_frequency + 2.0 * low - high,
        lo_frequency + 2.0 * high - low,
    )


@dataclass(frozen=True)
class TwoToneSpectrum:
    low_tone: Tone
    high_tone: Tone
    low_im3: Tone
    high_im3: Tone

    @property
    def worst_im3(self) -> Tone:
        if self.low_im3.power_w >= self.high_im3.power_w:
            return self.low_im3
        return self.high_im3

    @property
    def oip3_dbm(self) -> float:
        """The lower of the two sides, each IM3 product with its nearer tone."""
        low_side = oip3_single_point(self.low_tone.power_dbm, self.low_im3.power_dbm)
        high_side = oip3_single_point(self.high_tone.power_dbm, self.high_im3.power_dbm)
        return min(low_side, high_side)


def measure_two_tone(
    time,
    output,
    start: float,
    stop: float,
    lo_frequency: float = LO_FREQUENCY,
    low: float = TONE_LOW,
    high: float = TONE_HIGH,
    load_ohm: float = LOAD_OHM,
    points: int | None = None,
    interpolation: str = "linear",
) -> TwoToneSpectrum:
    """With 6 and 7 MHz tones a 1 us window holds whole periods of every tone."""
    tones = measure_tones(
        time, output, two_tone_frequencies(lo_frequency, low, high), start, stop, load_ohm, points, interpolation
    )
    return TwoToneSpectrum(*tones)


def fit_two_tone(input_dbm, spectra, slope_tolerance: tuple[float, float] = (0.2, 0.5)) -> InterceptFit:
    """Each side is fitted on its own, the low tone with the low product and the high tone with
    the high one, and the lower intercept is kept. Both sides must pass the slope check."""
    spectra = list(spectra)
    if len(spectra) != len(input_dbm):
        raise MeasurementError(f"{len(input_dbm)} input levels for {len(spectra)} spectra")
    low = fit_oip3(
        input_dbm, [spectrum.low_tone.power_dbm for spectrum in spectra],
        [spectrum.low_im3.power_dbm for spectrum in spectra], slope_tolerance,
    )
    high = fit_oip3(
        input_dbm, [spectrum.high_tone.power_dbm for spectrum in spectra],
        [spectrum.high_im3.power_dbm for spectrum in spectra], slope_tolerance,
    )
    return low if low.oip3_dbm <= high.oip3_dbm else high
