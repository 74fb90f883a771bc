"""Output reflection from port phasors."""

from __future__ import annotations

import cmath
import math

from upmix.waveform import MeasurementError

REFERENCE_OHM = 50.0


def reflection(impedance: complex, reference_ohm: float = REFERENCE_OHM) -> complex:
    impedance = complex(impedance)
    if not (cmath.isfinite(impedance) and reference_ohm > 0):
        raise MeasurementError(f"impedance {impedance!r} against {reference_ohm!r} ohm")
    if impedance == -reference_ohm:
        raise MeasurementError(f"impedance {impedance!r} has no reflection coefficient")
    return (impedance - reference_ohm) / (impedance + reference_ohm)


def impedance_from_phasors(voltage: complex, current: complex) -> complex:
    """Current is the phasor flowing into the port."""
    voltage, current = complex(voltage), complex(current)
    if not (cmath.isfinite(voltage) and cmath.isfinite(current)):
        raise MeasurementError(f"port phasors {voltage!r} V and {current!r} A")
    if current == 0:
        raise MeasurementError("no current into the port")
    return voltage / current


def return_loss_db(reflection_coefficient: complex) -> float:
    magnitude = abs(complex(reflection_coefficient))
    if not math.isfinite(magnitude):
        raise MeasurementError(f"reflection coefficient {reflection_coefficient!r}")
    if magnitude == 0:
        return -math.inf
    return 20.0 * math.log10(magnitude)


def s22_db(voltage: complex, current: complex, reference_ohm: float = REFERENCE_OHM) -> float:
    return return_loss_db(reflection(impedance_from_phasors(voltage, current), reference_ohm))
