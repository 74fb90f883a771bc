"""Fits of the behavioural model's signal path to block-deck amplitudes."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from upmix.waveform import MeasurementError

# Fundamental of x, x^3 and x^5 at x = A cos t, over A, A^3 and A^5.
DESCRIBING = (1.0, 3.0 / 4.0, 5.0 / 8.0)
# One level more than the three coefficients, so the residuals say something.
MIN_LEVELS = 4
# A polynomial that misses a level by more than this is no description of the stage.
MAX_RESIDUAL_DB = 0.5
MAX_RATIO_RESIDUAL_DB = 1.0
MONOTONIC_POINTS = 4000
_PHASE = 2.0 * np.pi * np.arange(2048) / 2048


class FitError(MeasurementError):
    """Levels from which no model law can be taken."""


@dataclass(frozen=True)
class OddFit:
    """y = a1 x + a3 x^3 + a5 x^5 over |x| <= limit, with the residuals of its describing
    function in dB at each fitted level."""

    a1: float
    a3: float
    a5: float
    limit: float
    residuals_db: tuple

    @property
    def small_signal_gain(self) -> float:
        return self.a1

    @property
    def rms_db(self) -> float:
        return float(np.sqrt(np.mean(np.square(self.residuals_db))))

    def law(self, value):
        value = np.clip(np.asarray(value, dtype=float), -self.limit, self.limit)
        return value * (self.a1 + value**2 * (self.a3 + self.a5 * value**2))

    def fundamental(self, amplitude):
        """Describing function: peak fundamental for a cosine of the given peak amplitude, in
        closed form up to the limit and by quadrature of the clamped law beyond it."""
        amplitude = np.asarray(amplitude, dtype=float)
        cubic = DESCRIBING[1] * self.a3 + DESCRIBING[2] * self.a5 * amplitude**2
        closed = amplitude * (DESCRIBING[0] * self.a1 + amplitude**2 * cubic)
        if np.all(np.abs(amplitude) <= self.limit):
            return closed
        clamped = 2.0 * np.mean(self.law(np.multiply.outer(amplitude, np.cos(_PHASE))) * np.cos(_PHASE), axis=-1)
        return np.where(np.abs(amplitude) <= self.limit, closed, clamped)


def _levels(inputs, outputs, minimum: int):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise FitError("input and output levels differ in length")
    if inputs.size < minimum:
        raise FitError(f"{inputs.size} levels, need at least {minimum}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise FitError("non-finite level")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise FitError("level at or below zero")
    order = np.argsort(inputs, kind="stable")
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise FitError("repeated input level")
    return inputs, outputs


def fit_odd(inputs, outputs) -> OddFit:
    """Linear least squares of the describing function on the levels, each row divided by its
    output so that every level counts by its relative error."""
    inputs, outputs = _levels(inputs, outputs, MIN_LEVELS)

    basis = np.column_stack([weight * inputs**power for weight, power in zip(DESCRIBING, (1, 3, 5))])
    coefficients, _, rank, _ = np.linalg.lstsq(basis / outputs[:, None], np.ones_like(outputs), rcond=None)
    if rank < 3 or not np.all(np.isfinite(coefficients)):
        raise FitError("levels do not set three coefficients")
    a1, a3, a5 = (float(value) for value in coefficients)
    if a1 <= 0:
        raise FitError(f"small-signal gain {a1:.4g} at or below zero")

    limit = float(inputs[-1])

    # The law is clamped where it stops rising, so the model never folds back. A stage that
    # expands and then compresses (too little degeneration) can turn over between the two top
    # levels; a turnover below the second-highest level means the law does not describe it.
    sweep = np.linspace(0.0, limit, MONOTONIC_POINTS)
    slope = a1 + 3 * a3 * sweep**2 + 5 * a5 * sweep**4
    if np.any(slope <= 0):
        turn = float(sweep[max(int(np.argmax(slope <= 0)) - 1, 0)])
        if turn < inputs[-2]:
            raise FitError(f"law turns over at {turn:.4g} V, below the fitted level {inputs[-2]:.4g} V")
        limit = turn

    residuals = 20.0 * np.log10(OddFit(a1, a3, a5, limit, ()).fundamental(inputs) / outputs)
    if np.max(np.abs(residuals)) > MAX_RESIDUAL_DB:
        raise FitError(f"polynomial misses a level by {np.max(np.abs(residuals)):.2f} dB")
    return OddFit(a1, a3, a5, limit, tuple(float(value) for value in residuals))


def fit_ratio(inputs, outputs) -> tuple[float, tuple]:
    """A linear ratio (geometric mean) and its residuals in dB."""
    inputs, outputs = _levels(inputs, outputs, 1)
    log_ratio = np.log(outputs / inputs)
    ratio = float(np.exp(log_ratio.mean()))
    residuals = (20.0 / math.log(10.0)) * (log_ratio - log_ratio.mean())
    if np.max(np.abs(residuals)) > MAX_RATIO_RESIDUAL_DB:
        raise FitError(f"ratio varies {np.ptp(residuals):.2f} dB over the levels")
    return ratio, tuple(float(value) for value in residuals)


@dataclass(frozen=True)
class PathFit:
    mixer: OddFit
    preamp: OddFit
    balun: float
    balun_residuals_db: tuple

    @property
    def balun_rms_db(self) -> float:
        return float(np.sqrt(np.mean(np.square(self.balun_residuals_db))))

    @property
    def parameters(self) -> dict:
        return {"a1_mix": self.mixer.a1, "a3_mix": self.mixer.a3, "a5_mix": self.mixer.a5,
                "xmax_mix": self.mixer.limit, "a1_tap": self.preamp.a1, "a3_tap": self.preamp.a3,
                "a5_tap": self.preamp.a5, "xmax_tap": self.preamp.limit, "balun": self.balun}


def fit_path(baseband, mixer, tap, output) -> PathFit:
    """baseband: differential tone at the pins; mixer, tap, output: upper sideband at the mixer
    load, across the stage 2 drains and at rf_out, all peak amplitudes at the same levels."""
    stage_one = fit_odd(baseband, mixer)
    stage_two = fit_odd(mixer, tap)
    balun, residuals = fit_ratio(tap, output)
    return PathFit(stage_one, stage_two, balun, residuals)
