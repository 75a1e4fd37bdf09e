"""Decks of an arc's chain of stages: each stage's DC currents past both rails, and the charge its nets exchange.

Each stage is swept on rails of its own with its gate and its net forced, over a grid that runs
past both rails on the net and, where an internal net drives it, on the gate. The chain's nets
are then ramped one at a time with the others held, which gives the capacitance matrix of the
node equations, transcapacitances that are not reciprocal included, and an AC run checks it.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from ..characterise import logic
from ..spice.runner import Job, Table, spelled
from . import DriverError
from . import stage as stages
from .baseline import ADMITTANCE_BIASES, ADMITTANCE_FREQUENCY, CHARGE_RAMPS, CHARGE_STEPS, STAGE_SHUNT, separation

# Sweep steps per VDD on both axes, about 10 mV at tt
SWEEP_STEPS = 70

# Steps swept past each rail, about 0.3 V at tt. An output into a small load, and a held victim
# on a bus, go past the rails, and a table that stops at a rail gives no restoring current there.
BEYOND_STEPS = 30

TABLE_FIGURES = ("gate", "output", "pull_up", "pull_down", "into_output")
CHARGE_FIGURE = "charge"
ADMITTANCE_FIGURE = "capacitance"


@dataclass(frozen=True)
class ChainArc:
    """One arc and its stages from the input pin to the output.

    `before` and `after` give the logic level of each of the chain's nets, the pin first, as the
    input rises, and `held` the same for every net that a stage holds.
    """

    arc: logic.Arc
    stages: tuple[stages.ChainStage, ...]
    before: tuple[int, ...]
    after: tuple[int, ...]
    held: tuple[tuple[str, int, int], ...]

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.arc.related.upper(), *(stage.net for stage in self.stages))

    @property
    def name(self) -> str:
        return f"{self.arc.related}->{self.arc.output} {self.arc.side_label}"

    def label(self, what: str) -> str:
        side = "".join(f"{pin}{bit}" for pin, bit in self.arc.side)
        return f"{self.arc.related}-{self.arc.output}-{side}-{what}"

    def final(self, net: str, input_edge: str) -> int:
        for name, before, after in self.held:
            if name == net:
                return after if input_edge == "rise" else before
        raise DriverError(f"{self.name}: net {net} is not held by any stage")


def sweep_edges(chain: ChainArc, index: int) -> tuple[str, ...]:
    """Input edges that need a sweep of their own: both where the stage holds a net, else one for both."""
    return ("rise", "fall") if chain.stages[index].held else ("rise",)


class ChainDecks:
    """The deck parameters of one arc's chain."""

    def __init__(self, context, netlist: stages.Netlist, chain: ChainArc):
        self.context = context
        self.netlist = netlist
        self.chain = chain
        pins = {port.upper(): port for port in netlist.ports}
        nets = {*chain.nets, *(name for name, _, _ in chain.held)}
        self.nodes = {net: pins.get(net) or netlist.node_of(net) for net in nets}
        self.deck_nodes = {net: pins.get(net) or f"net_{net.lower()}" for net in nets}

    def _ports(self, devices, exposed_nets) -> tuple[str, list[str]]:
        exposed = [self.nodes[net] for net in exposed_nets]
        text = stages.stage_netlist(self.context.netlist, self.netlist, list(devices), exposed)
        names = {value: value.lower() for value in stages.STAGE_RAILS.values()}
        names.update({self.nodes[net]: self.deck_nodes[net] for net in exposed_nets})
        return text, [names.get(port, port) for port in stages.stage_ports(self.netlist, list(devices), exposed)]

    def _common(self) -> dict:
        context, arc = self.context, self.chain.arc
        return {
            **context.base_params(),
            "stage_shunt": STAGE_SHUNT,
            "related": arc.related,
            "output": arc.output,
            "side": {pin: context.level(bit) for pin, bit in arc.side},
            "side_label": arc.side_label,
        }

    def axes(self, index: int) -> tuple[np.ndarray, np.ndarray]:
        """The swept gate and output levels of a stage, in V."""
        vdd = self.context.corner.vdd
        step = vdd / SWEEP_STEPS
        beyond = np.arange(-BEYOND_STEPS, SWEEP_STEPS + BEYOND_STEPS + 1) * step
        gate_is_pin = self.chain.stages[index].gate == self.chain.arc.related.upper()
        return (np.arange(SWEEP_STEPS + 1) * step if gate_is_pin else beyond), beyond

    def table_job(self, index: int, input_edge: str) -> Job:
        """The stage swept with its held nets at their final level for the edge.

        The related pin, where it is neither the gate nor held, sits high: the stage's current
        does not depend on it then.
        """
        stage = self.chain.stages[index]
        related = self.chain.arc.related.upper()
        pins = {port.upper() for port in self.netlist.ports}
        held = {net: self.context.level(self.chain.final(net, input_edge)) for net in stage.held}
        if stage.gate != related:
            held.setdefault(related, self.context.level(1))
        gate_levels, output_levels = self.axes(index)
        step = output_levels[1] - output_levels[0]
        internal = [net for net in (stage.gate, stage.net, *held) if net not in pins]
        text, ports = self._ports(stage.devices, internal)
        table = Table("stage.txt", TABLE_FIGURES, gate_levels.size * output_levels.size, scale="v-sweep")
        params = {
            **self._common(),
            "netlist": text,
            "ports": ports,
            "net": stage.net,
            "gate_net": stage.gate,
            "held": {self.deck_nodes[net]: level for net, level in held.items()},
            "gate": self.deck_nodes[stage.gate],
            "output": self.deck_nodes[stage.net],
            "output_start": float(f"{output_levels[0]:.9g}"),
            "output_stop": float(f"{output_levels[-1] + step / 2:.9g}"),
            "output_step": float(f"{step:.9g}"),
            "gate_start": float(f"{gate_levels[0]:.9g}"),
            "gate_stop": float(f"{gate_levels[-1] + step / 2:.9g}"),
            "gate_step": float(f"{step:.9g}"),
            "table": table.file,
            "names": spelled(TABLE_FIGURES),
        }
        return Job("stage_table.sp", params, (), label=self.chain.label(f"table{index}-{input_edge}"), windowed=False, table=table)

    def _held(self, state: tuple[int, ...]) -> list[dict]:
        return [
            {"name": net, "node": self.deck_nodes[net], "level": self.context.level(bit)}
            for net, bit in zip(self.chain.nets, state)
        ]

    def _exposed_all(self) -> tuple[str, list[str]]:
        pins = {port.upper() for port in self.netlist.ports}
        return self._ports((), [net for net in self.chain.nets if net not in pins])

    def charge_jobs(self) -> list[Job]:
        """Each net of the chain ramped with the others held at the levels before and after the input rises."""
        vdd = self.context.corner.vdd
        text, ports = self._exposed_all()
        jobs = []
        for ramped, state, ramp in itertools.product(self.chain.nets, (self.chain.before, self.chain.after), CHARGE_RAMPS):
            params = {
                **self._common(),
                "netlist": text,
                "ports": ports,
                "nets": self._held(state),
                "ramped": ramped,
                "ramp_start": ramp,
                "ramp_end": 2 * ramp,
                "settled": 3 * ramp,
                "step": ramp / CHARGE_STEPS,
                "vdd": vdd,
                "names": spelled((CHARGE_FIGURE,)),
            }
            figures = tuple(f"{CHARGE_FIGURE}_{k}" for k in range(len(self.chain.nets)))
            jobs.append(Job("chain_charge.sp", params, figures, label=self.chain.label("charge"), windowed=False))
        return jobs

    def admittance_jobs(self) -> list[Job]:
        """AC runs from each of the chain's own nets, the pin excepted, along its swing."""
        vdd = self.context.corner.vdd
        text, ports = self._exposed_all()
        biases = [float(f"{bias:.9g}") for bias in np.linspace(0.0, vdd, ADMITTANCE_BIASES)]
        count = len(self.chain.nets)
        figures = tuple(f"{ADMITTANCE_FIGURE}_{i}_{k}" for k in range(ADMITTANCE_BIASES) for i in range(count))
        jobs = []
        for driven, state in itertools.product(self.chain.nets[1:], (self.chain.before, self.chain.after)):
            params = {
                **self._common(),
                "netlist": text,
                "ports": ports,
                "nets": self._held(state),
                "driven": driven,
                "driven_node": self.deck_nodes[driven],
                "biases": biases,
                "frequency": ADMITTANCE_FREQUENCY,
                "names": spelled((ADMITTANCE_FIGURE,)),
            }
            jobs.append(Job("chain_admittance.sp", params, figures, label=self.chain.label("admittance"), windowed=False))
        return jobs


@dataclass(frozen=True)
class StageSweep:
    """A stage's swept currents on its grid, in V and A, gate down the rows and output along the columns."""

    gate: np.ndarray
    output: np.ndarray
    pull_up: np.ndarray
    pull_down: np.ndarray
    separation: float

    @property
    def current(self) -> np.ndarray:
        """Net current into the stage's net, pull-up less pull-down."""
        return self.pull_up - self.pull_down

    @property
    def on_current(self) -> float:
        return float(max(np.abs(self.pull_up).max(), np.abs(self.pull_down).max()))


def stage_sweep(name: str, gate_levels: np.ndarray, output_levels: np.ndarray, values: np.ndarray) -> StageSweep:
    """The sweep's table as a grid, with the check that the traced stage carries all of the net's current."""
    shape = (gate_levels.size, output_levels.size)
    gate, output, pull_up, pull_down, into_output = (values[k + 1].reshape(shape) for k in range(len(TABLE_FIGURES)))
    step = output_levels[1] - output_levels[0]
    if np.abs(gate - gate_levels[:, None]).max() > 1e-3 * step or np.abs(output - output_levels[None, :]).max() > 1e-3 * step:
        raise DriverError(f"{name}: the sweep's levels are not the grid that was asked for")
    share = separation(name, pull_up, pull_down, into_output)
    return StageSweep(gate_levels, output_levels, pull_up, pull_down, share)


def _removed_current(first: float, second: float) -> float:
    """Charge of the capacitance alone from two ramp times, since Q = C V + t I_mean in each run."""
    short, long = CHARGE_RAMPS
    return (first * long - second * short) / (long - short)


def capacitance_matrix(chain: ChainArc, results: list[dict], vdd: float) -> dict:
    """The chain's capacitance matrix K from the charge runs, in F, nets in the order of chain.nets.

    K[i][j] is minus the charge into net i per volt that net j rises with net i held, and K[j][j]
    the charge that net j takes per volt with every other net held. Each entry is the mean over
    the levels before and after the input rises.
    """
    count = len(chain.nets)
    runs = iter(results)
    states = []
    for _ in range(count):
        columns = []
        for _ in range(2):
            first, second = next(runs), next(runs)
            columns.append([-_removed_current(first[f"{CHARGE_FIGURE}_{i}"], second[f"{CHARGE_FIGURE}_{i}"]) / vdd for i in range(count)])
        states.append(columns)
    before = np.array([state[0] for state in states]).T
    after = np.array([state[1] for state in states]).T
    matrix = 0.5 * (before + after)
    if np.any(np.diag(matrix) <= 0):
        raise DriverError(f"{chain.name}: a net of the chain takes no charge of its own ({np.diag(matrix)})")
    return {"nets": list(chain.nets), "matrix": matrix.tolist(), "before": before.tolist(), "after": after.tolist()}


def _swing_mean(values) -> float:
    values = np.asarray(values, dtype=float)
    return float((values.sum() - 0.5 * (values[0] + values[-1])) / (len(values) - 1))


def admittance_matrix(chain: ChainArc, results: list[dict]) -> list[list[float | None]]:
    """The same matrix from the AC runs, mean over the swing and over both held states; the pin's column is not driven."""
    count = len(chain.nets)
    matrix: list[list[float | None]] = [[None] * count for _ in range(count)]
    runs = iter(results)
    for column in range(1, count):
        states = [next(runs), next(runs)]
        for row in range(count):
            means = [
                _swing_mean([figures[f"{ADMITTANCE_FIGURE}_{row}_{k}"] for k in range(ADMITTANCE_BIASES)])
                for figures in states
            ]
            matrix[row][column] = -float(np.mean(means))
    return matrix


def ground_capacitance(matrix) -> list[float]:
    """Each net's capacitance to the rails and ground: its own charge less what went to the other held nets."""
    matrix = np.asarray(matrix, dtype=float)
    return [float(matrix[j, j] + sum(matrix[i, j] for i in range(len(matrix)) if i != j)) for j in range(len(matrix))]
