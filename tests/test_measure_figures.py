import math

import pytest

from upmix.figures import largest, smallest
from upmix.waveform import MeasurementError


@pytest.mark.parametrize(
    "figures",
    [{"tt": 5.0, "ss_cold": 3.2, "ff_hot": 4.1}, {"ff_hot": 4.1, "ss_cold": 3.2, "tt": 5.0}],
)
def test_smallest_corner_in_either_order(figures):
    assert smallest(figures) == ("ss_cold", 3.2)


@pytest.mark.parametrize("figures", [{"i": 4.0, "q": 7.5}, {"q": 7.5, "i": 4.0}])
def test_largest_of_i_and_q_in_either_order(figures):
    assert largest(figures) == ("q", 7.5)


@pytest.mark.parametrize("figures", [{"i": 4.0, "q": 7.5}, {"q": 7.5, "i": 4.0}])
def test_smallest_of_i_and_q_in_either_order(figures):
    assert smallest(figures) == ("i", 4.0)


def test_tie_keeps_the_first():
    assert smallest({"i": 1.0, "q": 1.0}) == ("i", 1.0)
    assert largest({"q": 1.0, "i": 1.0}) == ("q", 1.0)


def test_negative_infinity_is_a_figure():
    assert smallest({"tt": -9.5, "ff_hot": -math.inf}) == ("ff_hot", -math.inf)


@pytest.mark.parametrize("figures", [{}, {"tt": 1.0, "ss_cold": math.nan}])
def test_empty_or_nan_raises(figures):
    with pytest.raises(MeasurementError):
        smallest(figures)
    with pytest.raises(MeasurementError):
        largest(figures)
