"""Waveform files from ngspice wrdata."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """An input from which no figure can be taken."""


@dataclass(frozen=True)
class Waveform:
    names: tuple[str, ...]
    columns: np.ndarray
    source: str = ""

    @property
    def time(self) -> np.ndarray:
        return self.columns[:, 0]

    def __contains__(self, name: str) -> bool:
        return name.lower() in (known.lower() for known in self.names)

    def __getitem__(self, name: str) -> np.ndarray:
        for index, known in enumerate(self.names):
            if known.lower() == name.lower():
                return self.columns[:, index]
        raise MeasurementError(f"{self.source or 'waveform'}: no vector {name!r} (has {', '.join(self.names)})")

    def differential(self, positive: str, negative: str | None = None) -> np.ndarray:
        if negative is None:
            return self[positive]
        return self[positive] - self[negative]


def read_wrdata(path: str | Path) -> Waveform:
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")

    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    # header
    header_number, names = lines[0]
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header line of vector names (wrdata needs wr_vecnames)")
    if names[0].lower() != "time":
        raise MeasurementError(f"{path}:{header_number}: first vector is {names[0]!r}, expected time")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasurementError(f"{path}:{header_number}: repeated vector names (wrdata needs wr_singlescale)")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed row {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")

    columns = np.array(rows)
    if np.any(np.diff(columns[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards (more than one analysis in the file?)")
    return Waveform(tuple(names), columns, str(path))


def resample_uniform(time, values, start: float, stop: float, points: int) -> tuple[np.ndarray, np.ndarray]:
    """Linear interpolation onto start + k (stop - start) / points, k = 0 .. points - 1."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if time.size < 2:
        raise MeasurementError("fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if points < 2:
        raise MeasurementError(f"{points} points in the window")

    # window inside the data
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")

    # Printed time stamps can round to the same value at a breakpoint, so
    # only the last sample of a repeated time is kept.
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]

    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def rising_edges(time, values, threshold: float) -> np.ndarray:
    """Times at which values cross threshold going up, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("non-finite sample")
    below = values < threshold
    crossing = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - values[crossing]) / (values[crossing + 1] - values[crossing])
    return time[crossing] + fraction * (time[crossing + 1] - time[crossing])


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True
