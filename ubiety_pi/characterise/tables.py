"""Table lookup as OpenSTA does it, stop-time sizing, and the between-point error rule."""

from __future__ import annotations

import bisect

import numpy as np

RAMP_START = 10.0  # Liberty time units before the input ramp begins
WINDOW_MULTIPLE = 3.0
WINDOW_MARGIN = 20.0

# The specification's bound for delay and slew against direct transistor-level runs, 5 % or
# 2 ps, whichever is larger
BOUND_PERCENT = 5.0
BOUND_PS = 2.0
INDEX_DIGITS = 9


def _bracket(index: np.ndarray, x: float) -> tuple[int, float]:
    """Lower index of the interval used for x and its fraction; outside the index the end interval extrapolates."""
    if len(index) < 2:
        raise ValueError("an index needs two points at least")
    if np.any(np.diff(index) <= 0):
        raise ValueError(f"index {list(index)} is not strictly increasing")
    position = bisect.bisect_right(index, x) - 1
    position = min(max(position, 0), len(index) - 2)
    fraction = (x - index[position]) / (index[position + 1] - index[position])
    return position, fraction


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation in a two-index table, values[i][j] at (index_1[i], index_2[j])."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table shape {values.shape} does not match its indices")
    i, u = _bracket(index_1, x)
    j, v = _bracket(index_2, y)
    return float(
        (1 - u) * (1 - v) * values[i, j]
        + u * (1 - v) * values[i + 1, j]
        + (1 - u) * v * values[i, j + 1]
        + u * v * values[i + 1, j + 1]
    )


def midpoints(index) -> list[float]:
    # rounded as merge_index rounds, so that a midpoint added to the grid keeps its simulated value
    return [round(0.5 * (a + b), INDEX_DIGITS) for a, b in zip(index[:-1], index[1:])]


def allowed_error(reference: float, percent: float, absolute: float) -> float:
    """The bound 'percent or absolute', whichever is looser at this value."""
    return max(abs(reference) * percent / 100.0, absolute)


def stop_time(full_ramp: float, delay: float, slew: float) -> float:
    """Transient stop time in Liberty time units from the expected delay and slew at the point."""
    return RAMP_START + full_ramp + WINDOW_MULTIPLE * (max(delay, 0.0) + slew) + WINDOW_MARGIN


def merge_index(index: list[float], added) -> list[float]:
    return sorted(set(round(v, INDEX_DIGITS) for v in list(index) + list(added)))
