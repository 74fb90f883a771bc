"""Leakage phasor fit against the trim codes."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from upmix.waveform import MeasurementError

RESET_CODE = 32


@dataclass(frozen=True)
class LeakageFit:
    offset: complex
    slope_i: complex
    slope_q: complex
    residual_rms: float

    def predict(self, code_i: float, code_q: float) -> complex:
        return self.offset + (code_i - RESET_CODE) * self.slope_i + (code_q - RESET_CODE) * self.slope_q

    @property
    def null_codes(self) -> tuple[float, float]:
        """Real code pair where the fitted leakage is zero, not rounded or clamped."""
        matrix = np.array(
            [[self.slope_i.real, self.slope_q.real], [self.slope_i.imag, self.slope_q.imag]]
        )
        determinant = float(np.linalg.det(matrix))

        # The I and Q slopes sit near 90 degrees apart, so nearly parallel
        # slopes mean a bad fit rather than a real circuit.
        if abs(determinant) < 1e-3 * abs(self.slope_i) * abs(self.slope_q) or determinant == 0:
            raise MeasurementError(f"I and Q slopes {self.slope_i:.3g} and {self.slope_q:.3g} are parallel")
        step_i, step_q = np.linalg.solve(matrix, [-self.offset.real, -self.offset.imag])
        return RESET_CODE + float(step_i), RESET_CODE + float(step_q)


def fit_leakage(codes_i, codes_q, phasors) -> LeakageFit:
    """Least squares of L = L0 + (code_i - 32) A_i + (code_q - 32) A_q."""
    codes_i = np.asarray(codes_i, dtype=float)
    codes_q = np.asarray(codes_q, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if not (codes_i.ndim == 1 and codes_i.shape == codes_q.shape == phasors.shape):
        raise MeasurementError("codes and phasors differ in length")
    if not (np.all(np.isfinite(codes_i)) and np.all(np.isfinite(codes_q)) and np.all(np.isfinite(phasors))):
        raise MeasurementError("non-finite code or phasor")

    design = np.column_stack([np.ones_like(codes_i), codes_i - RESET_CODE, codes_q - RESET_CODE])
    if np.linalg.matrix_rank(design) < 3:
        raise MeasurementError(f"{codes_i.size} code points do not span both axes (need 3 not on one line)")

    solution, *_ = np.linalg.lstsq(design.astype(complex), phasors, rcond=None)
    residual = phasors - design @ solution
    residual_rms = float(np.sqrt(np.mean(np.abs(residual) ** 2)))
    return LeakageFit(complex(solution[0]), complex(solution[1]), complex(solution[2]), residual_rms)
