import cmath
import math

import numpy as np
import pytest

from upmix.calibration import fit_leakage
from upmix.waveform import MeasurementError

SLOPE_I = 2e-4 * cmath.exp(1j * math.radians(20.0))
SLOPE_Q = 2e-4 * cmath.exp(1j * math.radians(110.0))
NULL = (37.25, 26.5)
CODES_I = [32, 40, 32, 24, 36]
CODES_Q = [32, 32, 40, 24, 28]


def leakage(code_i, code_q, slope_i=SLOPE_I, slope_q=SLOPE_Q, null=NULL):
    return (code_i - null[0]) * slope_i + (code_q - null[1]) * slope_q


def test_fit_recovers_known_plane_and_null():
    phasors = [leakage(i, q) for i, q in zip(CODES_I, CODES_Q)]
    fit = fit_leakage(CODES_I, CODES_Q, phasors)

    assert fit.slope_i == pytest.approx(SLOPE_I, rel=1e-9)
    assert fit.slope_q == pytest.approx(SLOPE_Q, rel=1e-9)
    assert fit.offset == pytest.approx(leakage(32, 32), rel=1e-9)
    assert fit.residual_rms == pytest.approx(0.0, abs=1e-15)
    assert fit.null_codes == pytest.approx(NULL, abs=1e-9)
    assert fit.predict(40, 40) == pytest.approx(leakage(40, 40), rel=1e-9)


def test_reset_carrier_has_known_phase():
    fit = fit_leakage(CODES_I, CODES_Q, [leakage(i, q) for i, q in zip(CODES_I, CODES_Q)])
    expected = (32 - NULL[0]) * SLOPE_I + (32 - NULL[1]) * SLOPE_Q
    assert math.degrees(cmath.phase(fit.offset)) == pytest.approx(math.degrees(cmath.phase(expected)), abs=1e-9)


def test_swapped_axes_swap_the_null():
    phasors = [leakage(i, q) for i, q in zip(CODES_I, CODES_Q)]
    swapped = fit_leakage(CODES_Q, CODES_I, phasors)
    assert swapped.slope_i == pytest.approx(SLOPE_Q, rel=1e-9)
    assert swapped.null_codes == pytest.approx((NULL[1], NULL[0]), abs=1e-9)


def test_null_from_noisy_phasors():
    generator = np.random.default_rng(4)
    codes_i = [32, 40, 32, 24, 32, 36, 28]
    codes_q = [32, 32, 40, 32, 24, 36, 28]
    noise = 2e-6 * (generator.standard_normal(7) + 1j * generator.standard_normal(7))
    fit = fit_leakage(codes_i, codes_q, [leakage(i, q) for i, q in zip(codes_i, codes_q)] + noise)
    assert fit.null_codes == pytest.approx(NULL, abs=0.05)
    assert fit.residual_rms > 0


@pytest.mark.parametrize(
    "codes_i, codes_q",
    [([32, 40], [32, 40]), ([24, 32, 40], [24, 32, 40]), ([32, 40, 48], [32, 32, 32])],
)
def test_codes_not_spanning_both_axes_raise(codes_i, codes_q):
    with pytest.raises(MeasurementError):
        fit_leakage(codes_i, codes_q, [leakage(i, q) for i, q in zip(codes_i, codes_q)])


def test_parallel_slopes_have_no_null():
    phasors = [leakage(i, q, slope_q=2 * SLOPE_I) for i, q in zip(CODES_I, CODES_Q)]
    with pytest.raises(MeasurementError, match="parallel"):
        fit_leakage(CODES_I, CODES_Q, phasors).null_codes


def test_mismatched_or_non_finite_input_raises():
    with pytest.raises(MeasurementError):
        fit_leakage(CODES_I, CODES_Q[:-1], [leakage(i, q) for i, q in zip(CODES_I, CODES_Q)])
    with pytest.raises(MeasurementError):
        fit_leakage(CODES_I, CODES_Q, [complex(math.nan, 0)] * len(CODES_I))
