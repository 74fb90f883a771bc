"""Carrier level at the detector tap and the detector output."""

from __future__ import annotations

from dataclasses import dataclass

from upmix.spectrum import Tone, measure_tone, window_mean
from upmix.transmit import LO_FREQUENCY
from upmix.waveform import Waveform


@dataclass(frozen=True)
class DetectorInput:
    tone: Tone

    @property
    def amplitude_v(self) -> float:
        return self.tone.amplitude

    @property
    def power_v2(self) -> float:
        """Mean square of the carrier, the quantity a square-law cell responds to."""
        return self.tone.amplitude**2 / 2.0


def detector_power(
    waveform: Waveform,
    positive: str,
    negative: str | None,
    start: float,
    stop: float,
    frequency: float = LO_FREQUENCY,
    points: int | None = None,
) -> DetectorInput:
    """Carrier across the tap pair (positive minus negative) over whole LO periods."""
    signal = waveform.differential(positive, negative)
    return DetectorInput(measure_tone(waveform.time, signal, frequency, start, stop, 1.0, points))


def detector_output(
    waveform: Waveform, positive: str, negative: str | None, start: float, stop: float, points: int | None = None
) -> float:
    """Window mean of the square-law output, after its RC filter has settled."""
    return window_mean(waveform.time, waveform.differential(positive, negative), start, stop, points)
