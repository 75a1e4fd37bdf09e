"""Table lookup, the between-point bound and the slowest side state."""

import numpy as np
import pytest

from ubiety_pi.characterise.cell import slowest
from ubiety_pi.characterise.tables import allowed_error, interpolate

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0, 8.0]
VALUES = [
    [1.0, 3.0, 7.0, 15.0],
    [2.0, 5.0, 11.0, 20.0],
    [6.0, 9.0, 17.0, 33.0],
]


def test_grid_points_are_exact():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_off_grid_in_last_interval():
    # u 0.25 in [20, 40], v 0.75 in [4, 8]
    expected = 0.75 * 0.25 * 11 + 0.25 * 0.25 * 17 + 0.75 * 0.75 * 20 + 0.25 * 0.75 * 33

    assert interpolate(SLEWS, LOADS, VALUES, 25.0, 7.0) == pytest.approx(expected)


def test_off_grid_in_first_interval():
    # u 0.2 in [10, 20], v 0.5 in [1, 2]
    expected = 0.8 * 0.5 * 1 + 0.2 * 0.5 * 2 + 0.8 * 0.5 * 3 + 0.2 * 0.5 * 5

    assert interpolate(SLEWS, LOADS, VALUES, 12.0, 1.5) == pytest.approx(expected)


def test_extrapolation_beyond_last_point_uses_last_interval():
    # u 1.5 of [20, 40], v 1.5 of [4, 8]
    expected = (-0.5) * (-0.5) * 11 + 1.5 * (-0.5) * 17 + (-0.5) * 1.5 * 20 + 1.5 * 1.5 * 33

    assert interpolate(SLEWS, LOADS, VALUES, 50.0, 10.0) == pytest.approx(expected)


def test_extrapolation_below_first_point_uses_first_interval():
    # u -0.5 of [10, 20], v -0.5 of [1, 2]
    expected = 1.5 * 1.5 * 1 + (-0.5) * 1.5 * 2 + 1.5 * (-0.5) * 3 + (-0.5) * (-0.5) * 5

    assert interpolate(SLEWS, LOADS, VALUES, 5.0, 0.5) == pytest.approx(expected)


def test_shape_must_match_indices():
    with pytest.raises(ValueError, match="shape"):
        interpolate(SLEWS, LOADS, np.transpose(VALUES), 25.0, 7.0)


@pytest.mark.parametrize("index", [[10.0, 20.0, 20.0], [10.0, 40.0, 20.0]])
def test_index_must_increase(index):
    with pytest.raises(ValueError, match="not strictly increasing"):
        interpolate(index, LOADS, VALUES, 25.0, 7.0)


def test_percent_bound_when_looser():
    bound = allowed_error(100.0, 5.0, 2.0)

    assert bound == pytest.approx(5.0)
    assert abs(105.01 - 100.0) > bound
    assert abs(104.99 - 100.0) <= bound


def test_picosecond_bound_when_looser():
    bound = allowed_error(10.0, 5.0, 2.0)

    assert bound == pytest.approx(2.0)
    assert abs(12.01 - 10.0) > bound
    assert abs(11.99 - 10.0) <= bound


def test_percent_bound_uses_magnitude():
    assert allowed_error(-100.0, 5.0, 2.0) == pytest.approx(5.0)


def test_slowest_is_element_wise_in_either_order():
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [1.0, 6.0]])
    expected = [[2.0, 5.0], [3.0, 6.0]]

    assert slowest([first, second]).tolist() == expected
    assert slowest([second, first]).tolist() == expected
