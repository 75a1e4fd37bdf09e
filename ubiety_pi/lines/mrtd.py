"""MRTD solver of two coupled lines, after the MRTD paper (Sections 3.1, 3.3 and 3.4).

Voltages sit on the nodes 1 to NDZ+1 of each line and currents half a cell and half a step
between them. The interior follows Eqs. 8a and 8b, the near-end node Eq. 19, the far-end node
Eq. 21, and the nodes within a stencil of either end the truncated Eqs. 23 to 29. Conventional
FDTD is the same scheme with the single coefficient b(1) = 1 (fdtd.py).

Three readings of the printed equations. Eqs. 23 to 25 carry B2 where Eq. 8b has
dt/dz C^-1; B2 belongs to the current update, so the voltage updates keep dt/dz C^-1. The
current I_1/2 that Eq. 23 reaches at the near end is the driver current I_0 at the half step,
as in Eqs. 17 and 18b. Eq. 21 puts the load behind the contact resistance R_fixed of Eq. 20a,
which a copper line does not have, so the far-end node takes the load current of Eq. 20b
straight, which is Eq. 21 as R_fixed goes to zero.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy import sparse

from .coefficients import d4
from .parameters import CoupledLine
from .terminals import NearEnd

# time step as a share of the Courant bound of Eq. 30
COURANT_SHARE = 0.95


class SolverError(ValueError):
    pass


@dataclass(frozen=True)
class Response:
    """Node voltages at the two ends of both lines, shaped (line, mode, step)."""

    time: np.ndarray
    near: np.ndarray
    far: np.ndarray
    cells: int
    step: float


def fastest_velocity(inverse_inductance: np.ndarray, inverse_capacitance: np.ndarray) -> float:
    """Fastest modal velocity of a coupled line, the root of the largest eigenvalue of C^-1 L^-1."""
    return float(np.sqrt(np.max(np.linalg.eigvals(inverse_capacitance @ inverse_inductance).real)))


def courant_bound(line: CoupledLine, cells: int, q: float) -> float:
    """Largest stable time step, dt <= q dz / v with v the fastest modal velocity (Eq. 30)."""
    velocity = fastest_velocity(np.linalg.inv(line.inductance), np.linalg.inv(line.capacitance))
    return q * (line.length / cells) / velocity


def least_cells(coefficients) -> int:
    """Fewest cells for which the near and far truncation bands stay apart."""
    return 2 * len(coefficients) - 1


def _band(k: int, cells: int, reach: int) -> int:
    """How many coefficients the update at node or current index k keeps (Eqs. 23 to 29)."""
    if k <= reach:
        return k
    if k >= cells - reach + 2:
        return cells - k + 1
    return reach


def _differences(b: np.ndarray, cells: int, first_row: int) -> tuple[list, list, list]:
    """Entries of Eq. 8 for k = 2..NDZ, truncated near the ends, in rows first_row onwards.

    Row k takes b(i) (X_{k+i-1} - X_{k-i}) for i up to the coefficients it keeps, in the columns
    of whatever it differences. A truncated row is scaled by 1 / sum (2i - 1) b(i) over the kept
    coefficients, so that it still differentiates a straight profile exactly.
    """
    reach = len(b)
    moments = np.cumsum((2 * np.arange(1, reach + 1) - 1) * b)
    rows, columns, values = [], [], []
    for k in range(2, cells + 1):
        kept = _band(k, cells, reach)
        weight = 1.0 if kept == reach and reach < k < cells - reach + 2 else 1.0 / moments[kept - 1]
        row = first_row + k - 2
        for i in range(1, kept + 1):
            rows += [row, row]
            columns += [k + i - 1, k - i]
            values += [weight * b[i - 1], -weight * b[i - 1]]
    return rows, columns, values


def voltage_operator(coefficients, cells: int) -> sparse.csr_matrix:
    """Eq. 8b and its truncations (Eqs. 23 to 25) for the nodes 2..NDZ.

    Columns are the currents I_1/2 .. I_NDZ+1/2; rows are the nodes 2..NDZ.
    """
    rows, columns, values = _differences(np.asarray(coefficients, dtype=float), cells, 0)
    return _operator(rows, columns, values, (cells - 1, cells + 1))


def current_operator(coefficients, cells: int) -> sparse.csr_matrix:
    """Eq. 8a at the currents I_3/2 .. I_NDZ+1/2: Eq. 26 at the first, Eqs. 27 to 29 after it.

    Columns are the node voltages V_1 .. V_NDZ+1.
    """
    b = np.asarray(coefficients, dtype=float)

    # Eq. 26, forward differences from V_1 with the weights unchanged
    rows = [0] * (2 * len(b))
    columns = [column for i in range(1, len(b) + 1) for column in (i, 0)]
    values = [value for coefficient in b for value in (coefficient, -coefficient)]

    more = _differences(b, cells, 1)
    return _operator(rows + more[0], columns + more[1], values + more[2], (cells, cells + 1))


def _operator(rows, columns, values, shape) -> sparse.csr_matrix:
    if columns and (min(columns) < 0 or max(columns) >= shape[1]):
        raise SolverError(f"a stencil reaches past the line: columns {min(columns)}..{max(columns)} of {shape[1]}")
    return sparse.csr_matrix((values, (rows, columns)), shape=shape)


def simulate(line: CoupledLine, cells: int, driver: NearEnd, load, window: float, step: float | None = None) -> Response:
    """MRTD on the D4 stencil of coefficients.py."""
    stencil = d4()
    return march(line, cells, stencil.values, stencil.q, driver, load, window, step)


def march(
    line: CoupledLine,
    cells: int,
    coefficients,
    q: float,
    driver: NearEnd,
    load,
    window: float,
    step: float | None = None,
) -> Response:
    """Run the scheme over the window for every switching mode that the driver gives at once."""
    b = np.asarray(coefficients, dtype=float)
    reach = len(b)
    if cells < least_cells(b):
        raise SolverError(
            f"{cells} cells leave no room for the two boundary bands of a {reach}-coefficient stencil"
            f" (at least {least_cells(b)})"
        )
    dz = line.length / cells
    total = float(b.sum())
    inverse_c = np.linalg.inv(line.capacitance)
    inverse_l = np.linalg.inv(line.inductance)

    # Courant bound of the matrices as the updates use them
    bound = q * dz / fastest_velocity(inverse_l, inverse_c)
    step = COURANT_SHARE * bound if step is None else float(step)
    if not 0 < step <= bound:
        raise SolverError(f"time step {step:.4g} s breaks the Courant bound {bound:.4g} s (q = {q:.4f})")
    steps = int(np.ceil(window / step))

    # update coefficients
    unit = np.eye(2)
    loss = step / 2 * line.resistance @ inverse_l
    b2 = np.linalg.inv(unit + loss)
    b1 = b2 @ (unit - loss)
    current_gain = step / dz * inverse_l @ b2
    a3 = step / dz * inverse_c
    conductance = np.diag(1.0 / np.asarray(driver.resistance, dtype=float))
    a1 = np.linalg.inv(unit + total * a3 @ conductance)
    near_hold = a1 @ (unit - total * a3 @ conductance)
    near_drive = a1 @ a3
    near_gain = total * near_drive @ conductance
    far_gain = np.linalg.inv(unit + 2 * total / dz * inverse_c @ np.diag(np.asarray(load, dtype=float))) @ (2 * a3)

    # dense, as the stencils of a few dozen cells are read faster so than through scipy.sparse
    voltage_stencil = voltage_operator(b, cells).toarray()
    current_stencil = current_operator(b, cells).toarray()

    # DC start at the sources' first level
    source = np.asarray(driver.start(), dtype=float)
    modes = source.shape[1]
    voltage = np.repeat(source[None, :, :], cells + 1, axis=0)
    current = np.zeros((cells, 2, modes))
    extended = np.zeros((cells + 1, 2, modes))
    near_current = np.zeros((2, modes))
    near = np.empty((steps + 1, 2, modes))
    far = np.empty((steps + 1, 2, modes))
    near[0], far[0] = voltage[0], voltage[-1]

    for n in range(steps):
        time = (n + 1) * step

        # near-end node, Eq. 19, with the driver's V_0 at the next step solved against it
        offset = near_hold @ voltage[0] + near_drive @ (
            total * conductance @ source - 2 * (b @ current[:reach].reshape(reach, -1)).reshape(2, modes)
        )
        source_next = np.asarray(driver.advance(time, step, offset, near_gain), dtype=float)
        first = offset + near_gain @ source_next
        near_next = conductance @ (source_next - first)
        extended[0] = (near_current + near_next) / 2
        extended[1:] = current

        # far-end node, Eq. 21 with the load of Eq. 20b
        last = voltage[-1] + far_gain @ (b @ extended[cells : cells - reach : -1].reshape(reach, -1)).reshape(2, modes)

        # nodes 2..NDZ, Eqs. 8b and 23 to 25
        flux = (voltage_stencil @ extended.reshape(cells + 1, -1)).reshape(cells - 1, 2, modes)
        voltage[1:-1] -= np.matmul(a3, flux)
        voltage[0], voltage[-1] = first, last

        # currents, Eqs. 8a and 26 to 29
        drop = (current_stencil @ voltage.reshape(cells + 1, -1)).reshape(cells, 2, modes)
        current = np.matmul(b1, current) - np.matmul(current_gain, drop)

        source, near_current = source_next, near_next
        near[n + 1], far[n + 1] = first, last

    time = np.arange(steps + 1) * step
    return Response(time, near.transpose(1, 2, 0), far.transpose(1, 2, 0), cells, step)
