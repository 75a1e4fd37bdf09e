"""The current-source form of a driver stage, its DC current as a table over gate and output voltage.

The current is the net current into the output node, pull-up less pull-down, in A, at gate and
output voltages in V. Between grid lines it is read from the interpolating tensor-product
bicubic spline of the table, with no smoothing, and it is never read outside the table.
"""

from __future__ import annotations

from bisect import bisect_right
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

# a cubic spline with not-a-knot ends needs four points to be cubic
MINIMUM_POINTS = 4

HELD_BACK_EVERY = 4
HELD_BACK_PHASE = 2

# Near the switching point the pull-up and pull-down nearly cancel, and the net current there
# must be right to about 1 % of the on-current. The design holds the table to a tenth of that.
LIMIT_SHARE = 1e-3

# Each rung of the coarse-grid ladder adds about an eighth of the lines, so the product search
# tries at most 750 candidates for a 71 by 131 sweep.
LADDER_GROWTH = 8


class TableError(Exception):
    """A table that cannot be built, read or written, or a point outside it."""


@dataclass(frozen=True, eq=False)
class CurrentTable:
    """Net current into the output node in A over gate (rows) and output (columns) voltage in V.

    The swept currents are held as samples, so that current() can read the spline as
    Driver.current() reads the alpha-power law.
    """

    gate: np.ndarray
    output: np.ndarray
    samples: np.ndarray
    coefficients: np.ndarray = field(init=False, repr=False)
    _lines: tuple = field(init=False, repr=False)
    _cells: list = field(init=False, repr=False)

    def __post_init__(self):
        gate, output, samples = _checked(self.gate, self.output, self.samples)
        for name, values in (("gate", gate), ("output", output), ("samples", samples)):
            values.flags.writeable = False
            object.__setattr__(self, name, values)

        # Spline along the output axis for every gate row, then along the gate axis of the row
        # coefficients. Both steps are linear in the data, so the order does not matter and the
        # result is the tensor-product spline. Cell i * (len(output) - 1) + j holds c[a, b] for
        # (gate - gate[i])^(3 - a) (output - output[j])^(3 - b).
        rows = CubicSpline(output, samples, axis=1).c
        cells = CubicSpline(gate, rows, axis=2).c
        coefficients = np.ascontiguousarray(cells.transpose(1, 3, 0, 2)).reshape(-1, 4, 4)
        coefficients.flags.writeable = False
        object.__setattr__(self, "coefficients", coefficients)
        object.__setattr__(self, "_lines", (tuple(gate.tolist()), tuple(output.tolist())))
        object.__setattr__(self, "_cells", coefficients.tolist())

    def current(self, gate, output) -> np.ndarray:
        if isinstance(gate, float) and isinstance(output, float):
            return np.float64(self._point(gate, output)[0])
        shape, cell, gate_step, output_step = self._locate(gate, output)
        along_output = _horner(cell, output_step[:, None])
        return _horner_rows(along_output, gate_step).reshape(shape)

    def slopes(self, gate, output) -> tuple[np.ndarray, np.ndarray]:
        """dI/dgate and dI/doutput in A/V, exact derivatives of the cell polynomials."""
        if isinstance(gate, float) and isinstance(output, float):
            _, by_gate, by_output = self._point(gate, output)
            return np.float64(by_gate), np.float64(by_output)
        shape, cell, gate_step, output_step = self._locate(gate, output)
        along_output = _horner(cell, output_step[:, None])
        by_output = _rate(cell, output_step[:, None])
        return (
            _rate_rows(along_output, gate_step).reshape(shape),
            _horner_rows(by_output, gate_step).reshape(shape),
        )

    def as_dict(self) -> dict:
        return {"gate": self.gate.tolist(), "output": self.output.tolist(), "current": self.samples.tolist()}

    @classmethod
    def from_dict(cls, record) -> CurrentTable:
        if not isinstance(record, dict) or set(record) != {"gate", "output", "current"}:
            found = sorted(record) if isinstance(record, dict) else type(record).__name__
            raise TableError(f"a current table needs exactly gate, output and current, got {found}")
        try:
            arrays = [np.array(record[name], dtype=float) for name in ("gate", "output", "current")]
        except (TypeError, ValueError) as error:
            raise TableError(f"current table entries are not arrays of numbers: {error}") from None
        return cls(*arrays)

    def _point(self, gate: float, output: float) -> tuple[float, float, float]:
        """Current and both slopes at one point, in plain floats.

        An integrator asks for one point per stage at each step, where numpy's call overhead
        is most of the cost, so single points take this path.
        """
        gates, outputs = self._lines
        if not (gates[0] <= gate <= gates[-1] and outputs[0] <= output <= outputs[-1]):
            _cell(self.gate, np.array([gate]), "gate")
            _cell(self.output, np.array([output]), "output")
        row = min(bisect_right(gates, gate) - 1, len(gates) - 2)
        column = min(bisect_right(outputs, output) - 1, len(outputs) - 2)
        g, o = gate - gates[row], output - outputs[column]
        values, rates = [], []
        for a, b, c, d in self._cells[row * (len(outputs) - 1) + column]:
            values.append(((a * o + b) * o + c) * o + d)
            rates.append((3.0 * a * o + 2.0 * b) * o + c)
        current = ((values[0] * g + values[1]) * g + values[2]) * g + values[3]
        by_gate = (3.0 * values[0] * g + 2.0 * values[1]) * g + values[2]
        by_output = ((rates[0] * g + rates[1]) * g + rates[2]) * g + rates[3]
        return current, by_gate, by_output

    def _locate(self, gate, output):
        """Shape of the broadcast points, and each point's cell and offsets from the cell's corner."""
        gate, output = np.broadcast_arrays(np.asarray(gate, dtype=float), np.asarray(output, dtype=float))
        gate_index, gate_step = _cell(self.gate, gate.ravel(), "gate")
        output_index, output_step = _cell(self.output, output.ravel(), "output")

        # np.take along the first axis is several times faster here than fancy indexing
        cell = np.take(self.coefficients, gate_index * (self.output.size - 1) + output_index, axis=0)
        return gate.shape, cell, gate_step, output_step


@dataclass(frozen=True)
class CoarseTable:
    """The smallest coarse table within the limit, its error as a share of the on-current, the
    number of held-back lines on each axis, and every (gate lines, output lines, error share) tried."""

    table: CurrentTable
    error_share: float
    held_lines: tuple[int, int]
    tried: tuple[tuple[int, int, float], ...]


def coarsest(gate, output, current, on_current, limit_share=LIMIT_SHARE) -> CoarseTable:
    """The coarse table with the fewest points whose error on the held-back lines is below limit_share.

    Takes a fine sweep's gate and output axes in V and its current in A, one row per gate voltage.
    Every fourth line on each axis is held back from all candidates and the candidates' error is
    the largest miss on those lines. Candidates are searched in order of points, and among
    candidates of equal points the one with the smallest error is taken.
    """
    gate, output, current = _checked(gate, output, current)
    on_current = float(on_current)
    limit_share = float(limit_share)
    if not (np.isfinite(on_current) and on_current > 0.0):
        raise TableError(f"on-current must be positive, got {on_current:g} A")
    if not (np.isfinite(limit_share) and limit_share > 0.0):
        raise TableError(f"limit share must be positive, got {limit_share:g}")

    held_gate, held_output = held_back(gate.size), held_back(output.size)
    kept_gate, kept_output = np.flatnonzero(~held_gate), np.flatnonzero(~held_output)
    for name, kept in (("gate", kept_gate), ("output", kept_output)):
        if kept.size < MINIMUM_POINTS:
            raise TableError(
                f"the {name} sweep keeps {kept.size} lines after holding back every fourth, "
                f"and a cubic spline needs {MINIMUM_POINTS}"
            )

    # The spline is linear in its samples, so on a product of lines it is R D S^T, with D the
    # coarse samples and R, S the 1-D cardinal splines read on those lines. It is the same spline
    # as CurrentTable's, read for each candidate at the cost of a few small matrix products.
    def readers(axis, kept, held, count):
        lines = spread(kept, count)
        cardinal = CubicSpline(axis[lines], np.eye(count))
        return lines, cardinal(axis[held]), cardinal(axis)

    gate_readers = {count: readers(gate, kept_gate, held_gate, count) for count in ladder(kept_gate.size)}
    output_readers = {
        count: readers(output, kept_output, held_output, count) for count in ladder(kept_output.size)
    }
    held_rows, held_columns = current[held_gate], current[:, held_output]

    def error_share(gate_count, output_count):
        rows, gate_on_held, gate_on_all = gate_readers[gate_count]
        columns, output_on_held, output_on_all = output_readers[output_count]
        samples = current[np.ix_(rows, columns)]
        row_miss = gate_on_held @ samples @ output_on_all.T - held_rows
        column_miss = gate_on_all @ samples @ output_on_held.T - held_columns
        return float(max(np.abs(row_miss).max(), np.abs(column_miss).max()) / on_current)

    candidates = sorted(
        (gate_count * output_count, gate_count, output_count)
        for gate_count in gate_readers
        for output_count in output_readers
    )
    tried = []
    best = None
    for index, (points, gate_count, output_count) in enumerate(candidates):
        share = error_share(gate_count, output_count)
        tried.append((gate_count, output_count, share))
        if share < limit_share and (best is None or share < best[2]):
            best = (gate_count, output_count, share)
        last_of_size = index + 1 == len(candidates) or candidates[index + 1][0] > points
        if best is not None and last_of_size:
            rows, columns = gate_readers[best[0]][0], output_readers[best[1]][0]
            table = CurrentTable(gate[rows], output[columns], current[np.ix_(rows, columns)])
            held_lines = (int(held_gate.sum()), int(held_output.sum()))
            return CoarseTable(table, best[2], held_lines, tuple(tried))

    # the last candidate holds every kept line
    raise TableError(
        f"even all kept lines, {kept_gate.size} gate by {kept_output.size} output, miss the held-back "
        f"lines by {100.0 * share:.3g} % of the on-current, against a limit of {100.0 * limit_share:.3g} %"
    )


def held_back(count: int) -> np.ndarray:
    """Lines k with k % 4 == 2, except the last line, which is always kept.

    A sweep of 71 or 131 points would otherwise hold back its own last line, and the coarse
    table would stop short of the sweep's edge.
    """
    index = np.arange(count)
    held = index % HELD_BACK_EVERY == HELD_BACK_PHASE
    held[-1] = False
    return held


def ladder(count: int) -> list[int]:
    """Line counts tried on one axis, from four up to all count kept lines."""
    sizes = [MINIMUM_POINTS]
    while sizes[-1] < count:
        sizes.append(min(count, sizes[-1] + max(1, sizes[-1] // LADDER_GROWTH)))
    return sizes


def spread(kept: np.ndarray, count: int) -> np.ndarray:
    """count of the kept line indices, both ends included and evenly spaced along the kept list.

    Rounding half up keeps the picks distinct, since their spacing in the list is at least one.
    """
    return kept[np.floor(np.linspace(0.0, kept.size - 1, count) + 0.5).astype(int)]


def _checked(gate, output, current):
    gate, output, current = (np.array(values, dtype=float) for values in (gate, output, current))
    if gate.ndim != 1 or output.ndim != 1:
        raise TableError(f"gate and output axes must be 1-D, got shapes {gate.shape} and {output.shape}")
    if current.shape != (gate.size, output.size):
        raise TableError(
            f"current must be {gate.size} gate by {output.size} output points, got shape {current.shape}"
        )

    for name, values in (("gate", gate), ("output", output), ("current", current)):
        bad = ~np.isfinite(values)
        if bad.any():
            first = np.argwhere(bad)[0]
            place = f"row {first[0]}, column {first[1]}" if values.ndim == 2 else f"index {first[0]}"
            raise TableError(f"{name} holds non-finite entries, {int(bad.sum())} in all, the first at {place}")

    for name, values in (("gate", gate), ("output", output)):
        if values.size < MINIMUM_POINTS:
            raise TableError(
                f"a cubic spline needs at least {MINIMUM_POINTS} points per axis, {name} has {values.size}"
            )
        falls = np.flatnonzero(np.diff(values) <= 0.0)
        if falls.size:
            step = falls[0]
            raise TableError(
                f"{name} axis must rise, but goes from {values[step]:.4f} V to {values[step + 1]:.4f} V "
                f"at index {step}"
            )
    return gate, output, current


def _cell(axis, values, name):
    """Cell index of each value and its offset from the cell's lower line, or TableError outside."""
    low, high = axis[0], axis[-1]
    if values.size and not (low <= values.min() and values.max() <= high):
        if not np.isfinite(values).all():
            raise TableError(f"{name} voltage holds {int((~np.isfinite(values)).sum())} non-finite values")
        excursion = np.maximum(low - values, values - high)
        farthest = np.argmax(excursion)
        side, edge = ("below", low) if values[farthest] < low else ("above", high)
        raise TableError(
            f"{name} {values[farthest]:.4f} V is {1e3 * excursion[farthest]:.3g} mV {side} "
            f"the table's {edge:.4f} V"
        )
    index = np.searchsorted(axis, values, side="right") - 1
    np.minimum(index, axis.size - 2, out=index)
    return index, values - axis[index]


def _horner(cell, step):
    """Each row of the cells' (n, 4, 4) coefficients, highest power first, at its offset along the output."""
    return ((cell[:, :, 0] * step + cell[:, :, 1]) * step + cell[:, :, 2]) * step + cell[:, :, 3]


def _rate(cell, step):
    return (3.0 * cell[:, :, 0] * step + 2.0 * cell[:, :, 1]) * step + cell[:, :, 2]


def _horner_rows(values, step):
    return ((values[:, 0] * step + values[:, 1]) * step + values[:, 2]) * step + values[:, 3]


def _rate_rows(values, step):
    return (3.0 * values[:, 0] * step + 2.0 * values[:, 1]) * step + values[:, 2]
