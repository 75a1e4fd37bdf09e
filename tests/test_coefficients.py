"""Connection coefficients of the MRTD line solver."""

import numpy as np
import pytest

from ubiety_pi.lines.coefficients import (
    CoefficientError,
    connection_coefficients,
    d4,
    daubechies_filter,
    integrate,
)


def refinement_values(moments: int) -> np.ndarray:
    """b(i) = -Theta'(i - 1/2), Theta the autocorrelation of the scaling function, without any integral.

    Theta'(x) = 2 sum w(n) Theta'(2x - n), w the filter's autocorrelation: the integer values are the
    eigenvector for 1/2, scaled so that -sum k Theta'(k) = 1, and the half-integer ones follow.
    """
    taps = daubechies_filter(moments)
    reach = len(taps) - 1
    lags = np.correlate(taps, taps, "full")

    def weight(n):
        return lags[n + reach] if abs(n) <= reach else 0.0

    inner = np.arange(1 - reach, reach)
    eigenvalues, vectors = np.linalg.eig([[weight(2 * k - m) for m in inner] for k in inner])
    slopes = vectors[:, np.argmin(np.abs(eigenvalues - 0.5))].real
    slopes /= -np.sum(inner * slopes)
    slope_at = dict(zip(inner, slopes))
    steps = range(-reach, reach + 1)
    return np.array([-2 * sum(weight(n) * slope_at.get(2 * i - 1 - n, 0.0) for n in steps) for i in range(1, reach + 3)])


@pytest.mark.parametrize("moments", [2, 4, 8])
def test_filter_is_orthonormal_and_minimum_phase(moments):
    taps = daubechies_filter(moments)
    lags = np.correlate(taps, taps, "full")[len(taps) - 1 :: 2]
    zeros = np.roots(taps)

    assert taps.sum() == pytest.approx(np.sqrt(2))
    assert lags == pytest.approx(np.eye(1, moments)[0], abs=1e-12)
    assert np.all(np.abs(zeros[np.abs(zeros + 1) > 0.1]) < 1)


@pytest.mark.parametrize("moments", [4, 2])
def test_sum_rule(moments):
    values = connection_coefficients(moments).values

    assert abs(sum((2 * i - 1) * b for i, b in enumerate(values, start=1)) - 1) < 1e-6


@pytest.mark.parametrize("moments, length", [(4, 7), (2, 3)])
def test_support_length(moments, length):
    stencil = connection_coefficients(moments, nodes=48, panels=256)
    beyond = integrate(daubechies_filter(moments), length + 2, 72, 512)[0][length:]

    assert len(stencil.values) == length
    assert np.all(np.abs(beyond) < stencil.error)


def test_seventh_value_is_tiny_but_kept():
    assert 0 < abs(d4().values[6]) < 1e-6


def test_second_quadrature_agrees():
    first = d4()
    second = connection_coefficients(4, nodes=64, panels=384)

    assert first.error < 1e-7
    assert abs(first.values[0] - second.values[0]) <= first.error + second.error


@pytest.mark.parametrize("moments", [4, 2])
def test_refinement_relation_agrees(moments):
    stencil = connection_coefficients(moments)
    expected = refinement_values(moments)

    assert np.all(np.abs(np.array(stencil.values) - expected[: len(stencil.values)]) <= stencil.error)
    assert np.all(np.abs(expected[len(stencil.values) :]) < 1e-12)


def test_signs_and_courant_number():
    values = d4().values

    assert values[0] > 0 > values[1]
    assert values[2] > 0 > values[3]
    assert abs(d4().q - 0.659) < 1e-3


def test_d4_is_cached():
    assert d4() is d4()


def test_haar_is_refused():
    with pytest.raises(CoefficientError, match="Haar"):
        connection_coefficients(1)


@pytest.mark.parametrize(
    "settings",
    [
        {"moments": 0},
        {"moments": 4.0},
        {"moments": True},
        {"moments": 13},
        {"nodes": 8},
        {"nodes": 1},
        {"panels": 8},
        {"panels": 256.5},
    ],
)
def test_garbled_requests_are_refused(settings):
    with pytest.raises(CoefficientError):
        connection_coefficients(**settings)


def test_error_covers_the_difference_of_two_quadratures():
    # six moments, where the tail is a fifth of the difference and cannot make up for a smaller one
    stencil = connection_coefficients(6, nodes=48, panels=256)
    taps = daubechies_filter(6)
    coarse, _ = integrate(taps, 13, 48, 256)
    fine, _ = integrate(taps, 13, 72, 512)

    assert stencil.error >= np.max(np.abs(fine - coarse)) > 0
