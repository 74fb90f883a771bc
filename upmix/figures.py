"""Worst-case picks over corners, channels or sides."""

from __future__ import annotations

import math
from typing import Mapping

from upmix.waveform import MeasurementError


def _checked(figures: Mapping[str, float]) -> list[tuple[str, float]]:
    if not figures:
        raise MeasurementError("no figures to choose from")
    items = [(name, float(value)) for name, value in figures.items()]
    for name, value in items:
        if math.isnan(value):
            raise MeasurementError(f"figure {name!r} is not a number")
    return items


def smallest(figures: Mapping[str, float]) -> tuple[str, float]:
    """Worst of figures with a lower limit (gain, P1dB, suppression). Ties keep the first."""
    items = _checked(figures)
    worst = items[0]
    for item in items[1:]:
        if item[1] < worst[1]:
            worst = item
    return worst


def largest(figures: Mapping[str, float]) -> tuple[str, float]:
    """Worst of figures with an upper limit (offset, current, return loss). Ties keep the first."""
    items = _checked(figures)
    worst = items[0]
    for item in items[1:]:
        if item[1] > worst[1]:
            worst = item
    return worst
