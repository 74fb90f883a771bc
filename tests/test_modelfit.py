import math

import numpy as np
import pytest

from upmix.modelfit import FitError, OddFit, fit_odd, fit_path, fit_ratio

LEVELS = 0.126 * np.array([0.5, 2.0, 3.5, 5.0, 7.0])


def fundamental_by_quadrature(a1, a3, a5, amplitude):
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    wave = amplitude * np.cos(phase)
    return 2 * np.mean((a1 * wave + a3 * wave**3 + a5 * wave**5) * np.cos(phase))


def stage(a1, a3, a5, inputs):
    return np.array([fundamental_by_quadrature(a1, a3, a5, value) for value in inputs])


def test_describing_function_against_quadrature():
    fit = OddFit(2.0, -1.5, 0.7, 1.0, ())
    for amplitude in (0.1, 0.6, 0.9):
        assert fit.fundamental(amplitude) == pytest.approx(fundamental_by_quadrature(2.0, -1.5, 0.7, amplitude), rel=1e-9)


def test_law_clamps_at_the_fitted_limit():
    fit = OddFit(2.0, -0.5, 0.0, 0.4, ())
    assert fit.law(0.2) == pytest.approx(0.4 - 0.5 * 0.008)
    assert fit.law(3.0) == pytest.approx(fit.law(0.4))
    assert fit.law(-3.0) == pytest.approx(-fit.law(0.4))


def test_fit_recovers_a_cubic():
    # 0.21 x - 0.08 x^3 rises beyond the top level (to 0.94 V), so no clamp comes in
    fit = fit_odd(LEVELS, stage(0.21, -0.08, 0.0, LEVELS))
    assert fit.a1 == pytest.approx(0.21, rel=1e-6)
    assert fit.a3 == pytest.approx(-0.08, rel=1e-5)
    assert fit.a5 == pytest.approx(0.0, abs=1e-6)
    assert fit.limit == pytest.approx(LEVELS[-1])
    assert fit.rms_db < 1e-6


def test_fit_recovers_a_quintic():
    inputs = 0.016 * np.array([0.5, 2.0, 3.5, 5.0, 7.0])
    fit = fit_odd(inputs, stage(10.0, -50.0, -1400.0, inputs))
    assert fit.a1 == pytest.approx(10.0, rel=1e-6)
    assert fit.a3 == pytest.approx(-50.0, rel=1e-4)
    assert fit.a5 == pytest.approx(-1400.0, rel=1e-4)


def test_fit_tells_a_factor_of_two_in_the_cubic():
    single = fit_odd(LEVELS, stage(0.21, -0.045, 0.0, LEVELS))
    double = fit_odd(LEVELS, stage(0.21, -0.09, 0.0, LEVELS))
    assert double.a3 / single.a3 == pytest.approx(2.0, rel=1e-4)
    assert double.a1 == pytest.approx(single.a1, rel=1e-6)


def test_fit_takes_a_compressing_and_an_expanding_stage():
    compressing = fit_odd(LEVELS, stage(0.21, -0.09, 0.05, LEVELS))
    # a degeneration that is too weak: the gain rises about 3.7 dB over the levels
    expanding = fit_odd(LEVELS, stage(0.105, 0.22, -0.18, LEVELS))
    assert compressing.a3 < 0
    assert expanding.a3 == pytest.approx(0.22, rel=1e-4)
    assert expanding.a5 == pytest.approx(-0.18, rel=1e-4)


def test_fit_ignores_level_order():
    outputs = stage(0.21, -0.09, 0.05, LEVELS)
    forward = fit_odd(LEVELS, outputs)
    backward = fit_odd(LEVELS[::-1], outputs[::-1])
    assert (backward.a1, backward.a3, backward.a5) == pytest.approx((forward.a1, forward.a3, forward.a5), rel=1e-9)
    assert backward.limit == forward.limit


def test_fit_weighs_levels_by_relative_error():
    # 1 % (0.087 dB) low at the smallest level: weighted by relative error, the fit shares it
    # out and leaves 0.034 dB there; weighted by absolute error it would leave 0.082 dB
    outputs = stage(0.21, -0.09, 0.0, LEVELS)
    outputs[0] *= 0.99
    fit = fit_odd(LEVELS, outputs)
    assert fit.residuals_db[0] == pytest.approx(0.034, abs=0.005)


def test_fit_refuses_a_law_that_turns_over_below_the_top_levels():
    # a1 x + a3 x^3 stops rising at x = 0.577 V for a1 = 0.2, a3 = -0.2, under the 0.63 V level
    with pytest.raises(FitError, match="turns over"):
        fit_odd(LEVELS, stage(0.2, -0.2, 0.0, LEVELS))


def test_fit_clamps_a_law_that_turns_over_between_the_top_levels():
    # 0.2 x - 0.12 x^3 stops rising at x = 0.745 V, between the 0.63 and 0.882 V levels; the
    # stage itself is that law clamped there. Above the clamp its describing function is no
    # quintic, so the fit finds the turnover within a few percent, not exactly.
    law = OddFit(0.2, -0.12, 0.0, math.sqrt(0.2 / 0.36), ())
    outputs = law.fundamental(LEVELS)
    fit = fit_odd(LEVELS, outputs)
    assert LEVELS[-2] < fit.limit < LEVELS[-1]
    assert fit.limit == pytest.approx(law.limit, rel=0.05)
    assert fit.law(2.0) == pytest.approx(law.law(2.0), rel=0.02)
    assert max(abs(value) for value in fit.residuals_db) < 0.1


def test_fit_refuses_a_shape_no_quintic_has():
    # flat, then a 6 dB cliff at the top level
    inputs = np.array([0.1, 0.2, 0.4, 0.6, 0.8])
    with pytest.raises(FitError):
        fit_odd(inputs, inputs * np.array([1.0, 1.0, 1.0, 1.0, 0.5]))


def test_fit_refuses_residuals_over_the_bound():
    # a zig-zag of plus and minus 1 dB
    outputs = stage(0.21, -0.09, 0.0, LEVELS) * 10 ** (np.array([1, -1, 1, -1, 1]) / 20)
    with pytest.raises(FitError, match="misses a level"):
        fit_odd(LEVELS, outputs)


@pytest.mark.parametrize(
    "inputs, outputs",
    [
        ([0.1, 0.2, 0.3], [0.1, 0.19, 0.27]),
        ([0.1, 0.2, 0.3, 0.4], [0.1, math.nan, 0.3, 0.4]),
        ([0.1, 0.2, 0.3, math.inf], [0.1, 0.2, 0.3, 0.4]),
        ([0.1, 0.2, 0.3, 0.4], [0.1, -0.2, 0.3, 0.4]),
        ([0.0, 0.2, 0.3, 0.4], [0.0, 0.2, 0.3, 0.4]),
        ([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3]),
        ([[0.1, 0.2], [0.3, 0.4]], [[0.1, 0.2], [0.3, 0.4]]),
        ([], []),
    ],
)
def test_fit_refuses_garbled_levels(inputs, outputs):
    with pytest.raises(FitError):
        fit_odd(inputs, outputs)


def test_fit_refuses_repeated_input():
    with pytest.raises(FitError, match="repeated"):
        fit_odd([0.1, 0.2, 0.2, 0.4], [0.1, 0.18, 0.18, 0.3])


def test_ratio_and_spread():
    ratio, residuals = fit_ratio([0.2, 0.4], [0.1, 0.2])
    assert ratio == pytest.approx(0.5)
    assert max(abs(value) for value in residuals) < 1e-9
    with pytest.raises(FitError):
        fit_ratio([0.2, 0.4], [0.1, 0.5])


def test_path_parameters_in_model_order():
    mixer = stage(0.21, -0.09, 0.05, LEVELS)
    tap = stage(10.0, -50.0, -1400.0, mixer)
    fit = fit_path(LEVELS, mixer, tap, 0.43 * tap)
    parameters = fit.parameters
    assert list(parameters) == ["a1_mix", "a3_mix", "a5_mix", "xmax_mix", "a1_tap", "a3_tap", "a5_tap", "xmax_tap", "balun"]
    assert parameters["a3_mix"] == pytest.approx(-0.09, rel=1e-4)
    assert parameters["xmax_mix"] == pytest.approx(LEVELS[-1])
    assert parameters["a1_tap"] == pytest.approx(10.0, rel=1e-6)
    assert parameters["a3_tap"] == pytest.approx(-50.0, rel=1e-3)
    assert parameters["xmax_tap"] == pytest.approx(mixer[-1])
    assert parameters["balun"] == pytest.approx(0.43, rel=1e-9)
