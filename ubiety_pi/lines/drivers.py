"""Fitted cell drivers at the near end of the line solvers.

Each line is driven by an arc's chain of stages (drivers/chain.py), whose output node is V_0 of
the MRTD paper's Eq. 14, behind R_fixed to the line's first node. The chain's K holds C_m and
C_d of Eq. 14b and its c_in the tie to the input. At each step the chain's node equations,
discretised backward as in Eq. 15b, are solved with Eq. 19, which makes the line's first node an
affine function of V_0 on both lines, by Newton's method over both lines and every mode at once.
"""

from __future__ import annotations

import numpy as np

from ..drivers.chain import rest
from ..drivers.table import CurrentTable

# Newton stops once no node moves by more than this in an iteration. What is left after such a
# step is of the order of its square, far below the microvolts that the figures resolve.
NEWTON_VOLTS = 1e-6
NEWTON_ITERATIONS = 20


class DriverError(ValueError):
    pass


class TableBank:
    """The current tables of every stage and column, read together in one pass.

    Each point is one stage of one column. The tables' axes are laid end to end, each shifted by
    a whole multiple of SHIFT_VOLTS, so that one search finds every point's cell, and the cubics
    of all points are then evaluated together. At a few dozen points numpy's per-call overhead is
    most of the cost, so this is several times faster than reading table by table.
    """

    SHIFT_VOLTS = 10.0

    def __init__(self, models: list):
        tables, which = [], []
        for model in models:
            if not isinstance(model, CurrentTable):
                raise DriverError(f"the near-end driver reads current tables, not {type(model).__name__}")
            for index, known in enumerate(tables):
                if known is model:
                    which.append(index)
                    break
            else:
                which.append(len(tables))
                tables.append(model)
        for table in tables:
            if max(np.ptp(table.gate), np.ptp(table.output)) >= self.SHIFT_VOLTS:
                raise DriverError("a current table spans more than the bank's shift between tables")
        which = np.array(which)
        self.tables = tables
        self.which = which
        shifts = self.SHIFT_VOLTS * np.arange(len(tables))
        self.shift = shifts[which]
        self.gate_axis = np.concatenate([table.gate + shift for table, shift in zip(tables, shifts)])
        self.output_axis = np.concatenate([table.output + shift for table, shift in zip(tables, shifts)])
        gate_first = np.cumsum([0] + [table.gate.size for table in tables])[:-1]
        output_first = np.cumsum([0] + [table.output.size for table in tables])[:-1]
        self.gate_first, self.output_first = gate_first[which], output_first[which]
        self.gate_last = np.array([table.gate.size - 2 for table in tables])[which]
        self.output_last = np.array([table.output.size - 2 for table in tables])[which]
        self.output_cells = np.array([table.output.size - 1 for table in tables])[which]
        self.first_cell = np.cumsum([0] + [len(table.coefficients) for table in tables])[:-1][which]
        self.low = np.array([[table.gate[0], table.output[0]] for table in tables])[which].T.copy()
        self.high = np.array([[table.gate[-1], table.output[-1]] for table in tables])[which].T.copy()
        self.coefficients = np.concatenate([table.coefficients for table in tables])

    def evaluate(self, gate: np.ndarray, output: np.ndarray):
        """Current, dI/dgate and dI/doutput at every point."""
        if np.any((gate < self.low[0]) | (gate > self.high[0]) | (output < self.low[1]) | (output > self.high[1])):
            self._refuse(gate, output)
        row = np.searchsorted(self.gate_axis, gate + self.shift, side="right") - 1 - self.gate_first
        np.minimum(row, self.gate_last, out=row)
        column = np.searchsorted(self.output_axis, output + self.shift, side="right") - 1 - self.output_first
        np.minimum(column, self.output_last, out=column)
        found = np.take(self.coefficients, self.first_cell + row * self.output_cells + column, axis=0)
        gate_step = gate + self.shift - self.gate_axis[row + self.gate_first]
        output_step = output + self.shift - self.output_axis[column + self.output_first]
        return _cubic(found, gate_step, output_step)

    def _refuse(self, gate, output):
        for index, table in enumerate(self.tables):
            points = self.which == index
            table.current(gate[points], output[points])
        raise DriverError("a point lies outside its table")


class ModelBank:
    """Current objects of any kind with current() and slopes(), the alpha-power laws among them,
    read model by model."""

    def __init__(self, models: list):
        groups = {}
        for point, model in enumerate(models):
            groups.setdefault(id(model), (model, []))[1].append(point)
        self.groups = [(model, np.array(points)) for model, points in groups.values()]
        self.count = len(models)

    def evaluate(self, gate: np.ndarray, output: np.ndarray):
        current, by_gate, by_output = (np.empty(self.count) for _ in range(3))
        for model, points in self.groups:
            current[points] = model.current(gate[points], output[points])
            by_gate[points], by_output[points] = model.slopes(gate[points], output[points])
        return current, by_gate, by_output


def bank(models: list):
    """One bank over every stage and column: the fast table bank where every model is a table."""
    if all(isinstance(model, CurrentTable) for model in models):
        return TableBank(models)
    return ModelBank(models)


def _cubic(found, gate_step, output_step):
    step = output_step[:, None]
    along = ((found[:, :, 0] * step + found[:, :, 1]) * step + found[:, :, 2]) * step + found[:, :, 3]
    rate = (3.0 * found[:, :, 0] * step + 2.0 * found[:, :, 1]) * step + found[:, :, 2]
    g = gate_step
    current = ((along[:, 0] * g + along[:, 1]) * g + along[:, 2]) * g + along[:, 3]
    by_gate = (3.0 * along[:, 0] * g + 2.0 * along[:, 1]) * g + along[:, 2]
    by_output = ((rate[:, 0] * g + rate[:, 1]) * g + rate[:, 2]) * g + rate[:, 3]
    return current, by_gate, by_output


class ChainDriver:
    """Both lines' chains for every mode, each line's input a ramp between two levels or held.

    chains[line][mode] is the chain that drives a line in a mode. A bus of one cell takes one
    arc's chains, which differ only in their stage currents (a held or switching input takes the
    table of its final level), and buses of several cells on the same line may run side by side
    as modes of one solver run. levels[line][mode] is the input's (start, end) in V, and every
    switching input ramps over the same interval from start_time. The driver keeps its node
    voltages between steps, so each solver run needs a fresh one.

    Every chain is padded to the longest one's node count by idle nodes ahead of its own, which
    hold their voltage, so that its output is always the last node.
    """

    IDLE_FARADS = 1e-15

    def __init__(self, chains, levels, start_time: float, ramp: float, resistance):
        levels = np.asarray(levels, dtype=float)
        if levels.ndim != 3 or levels.shape[0] != 2 or levels.shape[2] != 2:
            raise DriverError(f"input levels must be shaped (2 lines, modes, start and end), got {levels.shape}")
        modes = levels.shape[1]
        if len(chains) != 2 or any(len(line) != modes for line in chains):
            raise DriverError(f"a chain is needed for each of 2 lines and {modes} modes")
        if not ramp > 0:
            raise DriverError(f"the input ramp must take a positive time, got {ramp:g} s")
        self.resistance = np.asarray(resistance, dtype=float)
        if self.resistance.shape != (2,) or not np.all(self.resistance > 0):
            raise DriverError(f"R_fixed must be positive on both lines, got {self.resistance}")
        columns = [chain for line in chains for chain in line]
        if any(chain.box is None for chain in columns):
            raise DriverError("each chain needs the box of its current tables, which bounds its rest search")
        for mode in range(modes):
            first, second = chains[0][mode], chains[1][mode]
            if not (np.array_equal(first.capacitance, second.capacitance) and first.nodes == second.nodes):
                raise DriverError(f"the two lines of mode {mode} must be driven by the same arc, so share K")

        self.chains = columns
        self.modes = modes
        count = len(columns)
        nodes = max(len(chain.stages) for chain in columns)
        self.nodes = nodes
        self.start_level = levels[:, :, 0].reshape(-1)
        self.end_level = levels[:, :, 1].reshape(-1)
        self.start_time, self.ramp = float(start_time), float(ramp)

        # padded K and c_in of every column
        self.capacitance = np.zeros((count, nodes, nodes))
        self.input_coupling = np.zeros((nodes, count))
        self.first_node = np.empty(count, dtype=int)
        for column, chain in enumerate(columns):
            first = nodes - len(chain.stages)
            self.first_node[column] = first
            self.capacitance[column, :first, :first] = np.eye(first) * self.IDLE_FARADS
            self.capacitance[column, first:, first:] = chain.capacitance
            self.input_coupling[first:, column] = chain.input_coupling

        # one bank over every stage of every column; a point reads its gate from the nodes
        # flattened as node * columns + column, or from the inputs after them
        models, output_at, gate_at = [], [], []
        for column, chain in enumerate(columns):
            first = self.first_node[column]
            for index, stage in enumerate(chain.stages):
                models.append(stage.model)
                output_at.append((first + index) * count + column)
                gate_at.append(nodes * count + column if stage.gate < 0 else (first + stage.gate) * count + column)
        self.bank = bank(models)
        self.output_at = np.array(output_at)
        self.gate_at = np.array(gate_at)

        # Jacobian positions of each point, flattened over (mode, line, node, line, node)
        size = 2 * nodes
        node_of, gate_node = self.output_at // count, self.gate_at // count
        column_of = self.output_at % count
        line_of, mode_of = column_of // modes, column_of % modes
        row = mode_of * size * size + (line_of * nodes + node_of) * size + line_of * nodes
        self.diagonal = row + node_of
        self.inner = gate_node < nodes
        self.by_gate_at = (row + gate_node)[self.inner]
        self.blocks = np.zeros((modes, 2, nodes, 2, nodes))
        for line in (0, 1):
            self.blocks[:, line, :, line, :] = self.capacitance[line * modes : (line + 1) * modes]

        self.state = None
        self.previous = None
        self.base_key = None

    def input_voltage(self, time: float) -> np.ndarray:
        share = min(max((time - self.start_time) / self.ramp, 0.0), 1.0)
        return self.start_level + (self.end_level - self.start_level) * share

    def start(self) -> np.ndarray:
        """Every chain at rest on its input's first level; V_0 shaped (2, modes)."""
        volts = np.zeros((self.nodes, len(self.chains)))
        for column, chain in enumerate(self.chains):
            volts[self.first_node[column] :, column] = rest(chain, self.start_level[column], chain.box)
        self.state, self.previous = volts, volts.copy()
        self.input_before = self.input_voltage(0.0)
        return volts[-1].reshape(2, self.modes)

    def _base(self, step: float, gain: np.ndarray) -> np.ndarray:
        """The Jacobian's constant part: K on each line and R_fixed into the line at the output.

        The solvers pass the same step and Eq. 19 gain at every step, so it is built once.
        """
        key = (step, gain.tobytes())
        if self.base_key != key:
            self.base = self.blocks.copy()
            self.base[:, :, -1, :, -1] += step * (1.0 / self.resistance)[:, None] * (np.eye(2) - gain)
            self.base_key = key
        return self.base

    def advance(self, time: float, step: float, offset: np.ndarray, gain: np.ndarray) -> np.ndarray:
        if self.state is None:
            raise DriverError("the driver was not started")
        nodes, modes = self.nodes, self.modes
        columns = 2 * modes
        size = 2 * nodes
        conductance = (1.0 / self.resistance)[:, None]
        vin = self.input_voltage(time)
        known = np.einsum("cij,jc->ic", self.capacitance, self.state) + self.input_coupling * (vin - self.input_before)
        known[-1] += step * (conductance * offset).reshape(-1)
        coupled = step * conductance * (np.eye(2) - gain)
        base = self._base(step, gain)

        # linear predictor from the last two steps
        volts = 2 * self.state - self.previous
        for _ in range(NEWTON_ITERATIONS):
            flat_volts = volts.reshape(-1)
            gate = np.concatenate((flat_volts, vin))[self.gate_at]
            output = flat_volts[self.output_at]
            try:
                found, by_gate, by_output = self.bank.evaluate(gate, output)
            except Exception as error:
                raise DriverError(
                    f"at {time:.6g} s: {error} (gates {gate.round(4).tolist()} V, nodes {output.round(4).tolist()} V)"
                ) from error
            jacobian = base.copy()
            flat = jacobian.reshape(-1)
            flat[self.diagonal] -= step * by_output
            flat[self.by_gate_at] -= step * by_gate[self.inner]
            current = np.zeros(nodes * columns)
            current[self.output_at] = found

            # node equations, Eq. 15b with the chain's K, and R_fixed into the line
            residual = np.einsum("cij,jc->ic", self.capacitance, volts) - known - step * current.reshape(nodes, columns)
            residual[-1] += (coupled @ volts[-1].reshape(2, modes)).reshape(-1)

            ordered = residual.reshape(nodes, 2, modes).transpose(2, 1, 0).reshape(modes, size)
            change = np.linalg.solve(jacobian.reshape(modes, size, size), ordered[:, :, None])
            change = change.reshape(modes, 2, nodes).transpose(2, 1, 0).reshape(nodes, columns)
            volts = volts - change
            if np.max(np.abs(change)) < NEWTON_VOLTS:
                break
        else:
            raise DriverError(
                f"Newton's method did not settle the drivers within {NEWTON_ITERATIONS} iterations at {time:.6g} s"
                f" (last change {np.max(np.abs(change)):.3g} V)"
            )

        self.previous, self.state = self.state, volts
        self.input_before = vin
        return volts[-1].reshape(2, modes)
