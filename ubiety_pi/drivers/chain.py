"""An arc's chain of driver stages, integrated as one system of node equations.

Stage k drives node k from a gate that is the input ramp or an earlier node, and
sum_m K[k, m] dV_m/dt = c_in[k] dV_in/dt + I_k(V_gate, V_k), with the load added to K of the
output, the last node. The same chain is also written as an ngspice deck of behavioural sources
and capacitors, so that the integration can be checked against a second simulator.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, Protocol

import numpy as np
from scipy.integrate import OdeSolution, solve_ivp
from scipy.optimize import brentq

from ..spice.runner import Job, spelled
from .lumped import ABSOLUTE_VOLTS, EDGES, RELATIVE_TOLERANCE, LumpedError, Ramp, Waveform, measure

# On the two-stage test chain's rising edge LSODA took 617 right-hand-side calls, BDF 1015 and
# Radau 2751, all at the tolerances of the one-stage model
METHOD = "LSODA"

# The stage sweeps run 0.3 V past both rails, which bounds the rest search when no box is given
RAIL_MARGIN_VOLTS = 0.3

# table2D reads its values bilinearly. At 5 mV between lines its largest miss on the test stages
# is 0.04 % of the on-current, far inside the half percent the deck is held to.
TABLE_STEP_VOLTS = 5e-3

# Each coupling current is sensed through a capacitor of its own. At 1 fF the sensed currents are
# of the order of the stage currents, so ngspice's current tolerances treat them alike.
SENSE_FARADS = 1e-15

# ngspice's reltol, against its default of 1e-3. The run takes no longer, since reading the
# tables' lines takes most of it.
DECK_RELATIVE_TOLERANCE = 1e-6


class ChainError(LumpedError):
    """A chain that cannot be built or integrated. It is a LumpedError, so a caller that switches
    between the one-stage model and the chain catches either with one clause."""


class Current(Protocol):
    def current(self, gate, output): ...

    def slopes(self, gate, output): ...


@dataclass(frozen=True)
class Stage:
    """A stage's current into its own node, and its gate: -1 for the input, else an earlier node."""

    model: Current
    gate: int


@dataclass(frozen=True, eq=False)
class Chain:
    """Stages in order from the input, the name of the node each drives, K and c_in in F.

    K[n, m] for m != n is minus the charge into node n per volt on node m with node n held, and
    need not equal K[m, n]. The last node is the output. The box in V bounds the rest search
    and the deck's current tables; without it they run 0.3 V past the input's swing.
    """

    stages: tuple[Stage, ...]
    nodes: tuple[str, ...]
    capacitance: np.ndarray
    input_coupling: np.ndarray
    box: tuple[float, float] | None = None

    def __post_init__(self):
        object.__setattr__(self, "stages", tuple(self.stages))
        object.__setattr__(self, "nodes", tuple(str(name) for name in self.nodes))
        count = len(self.stages)
        if not count:
            raise ChainError("a chain needs at least one stage")
        if len(self.nodes) != count:
            raise ChainError(f"a chain needs one node name per stage, got {len(self.nodes)} for {count} stages")
        if len(set(self.nodes)) != count:
            raise ChainError(f"node names must differ, got {list(self.nodes)}")

        capacitance = np.array(self.capacitance, dtype=float)
        coupling = np.array(self.input_coupling, dtype=float)
        if capacitance.shape != (count, count):
            raise ChainError(f"K must be {count} by {count} for {count} stages, got shape {capacitance.shape}")
        if coupling.shape != (count,):
            raise ChainError(f"c_in must hold one value per stage, {count}, got shape {coupling.shape}")
        if not (np.isfinite(capacitance).all() and np.isfinite(coupling).all()):
            raise ChainError("K and c_in must be finite")
        for index, value in enumerate(np.diag(capacitance)):
            if value <= 0.0:
                raise ChainError(f"K[{index}, {index}] of node {self.nodes[index]} must be positive, got {value:g} F")
        for values in (capacitance, coupling):
            values.flags.writeable = False
        object.__setattr__(self, "capacitance", capacitance)
        object.__setattr__(self, "input_coupling", coupling)

        for index, stage in enumerate(self.stages):
            if not (isinstance(stage.gate, (int, np.integer)) and -1 <= stage.gate < index):
                raise ChainError(
                    f"stage {index} ({self.nodes[index]}) takes its gate from {stage.gate!r}, "
                    f"which is neither the input (-1) nor a node before it"
                )
        gates = {stage.gate for stage in self.stages}
        for index, name in enumerate(self.nodes[:-1]):
            if index not in gates:
                raise ChainError(
                    f"node {name} is the gate of no stage, so the chain does not end at its output {self.nodes[-1]}"
                )

        if self.box is not None:
            low, high = (float(value) for value in self.box)
            if not (np.isfinite(low) and np.isfinite(high) and low < high):
                raise ChainError(f"the box must run from a lower to a higher voltage, got {low:g} V to {high:g} V")
            object.__setattr__(self, "box", (low, high))

    def bounds(self, ramp: Ramp) -> tuple[float, float]:
        if self.box is not None:
            return self.box
        return min(ramp.voltages) - RAIL_MARGIN_VOLTS, max(ramp.voltages) + RAIL_MARGIN_VOLTS


@dataclass(frozen=True)
class Response:
    """Every node's voltage at the solver's steps, [node, step], a dense interpolant, and the
    number of right-hand-side calls the integration took."""

    nodes: tuple[str, ...]
    time: np.ndarray
    voltage: np.ndarray
    dense: Callable
    evaluations: int

    def waveform(self, node: str) -> Waveform:
        if node not in self.nodes:
            raise ChainError(f"no node {node!r} in the chain, which has {', '.join(self.nodes)}")
        index = self.nodes.index(node)
        return Waveform(self.time, self.voltage[index], lambda time: self.dense(time)[index])


def _called(chain: Chain, index: int, time: float, method: str, gate: float, output: float):
    # The current objects raise errors of their own classes, a table outside its sweep among
    # them, so any error is taken and named with the node and the time.
    try:
        return getattr(chain.stages[index].model, method)(gate, output)
    except Exception as error:
        raise ChainError(
            f"the current into node {chain.nodes[index]} failed at {time:.6g} s, gate {gate:.4f} V and "
            f"node {output:.4f} V: {error}"
        ) from error


def rest(chain: Chain, input_volts: float, bounds: tuple[float, float]) -> np.ndarray:
    """Node voltages at DC, solved stage by stage along the chain, where each stage's current is zero."""
    low, high = bounds
    volts = np.empty(len(chain.stages))
    for index, stage in enumerate(chain.stages):
        gate = input_volts if stage.gate < 0 else volts[stage.gate]

        def current(output, index=index, gate=gate):
            return float(_called(chain, index, 0.0, "current", gate, output))

        below, above = current(low), current(high)
        if np.sign(below) == np.sign(above) != 0:
            raise ChainError(
                f"node {chain.nodes[index]} has no rest voltage between {low:.4f} V and {high:.4f} V "
                f"at a gate of {gate:.4f} V (current {below:.4g} A and {above:.4g} A at the ends)"
            )
        volts[index] = brentq(current, low, high, xtol=1e-15)
    return volts


def respond(chain: Chain, ramp: Ramp, load: float, stop: float) -> Response:
    """Every node from rest at t = 0 to stop, integrated from one ramp corner to the next."""
    if load <= 0 or stop <= 0:
        raise ChainError(f"load and stop must be positive, got {load:g} F and {stop:g} s")
    count = len(chain.stages)
    capacitance = chain.capacitance.copy()
    capacitance[-1, -1] += load
    if np.linalg.matrix_rank(capacitance) < count:
        raise ChainError(f"K with the load of {load:g} F on {chain.nodes[-1]} is singular")
    inverse = np.linalg.inv(capacitance)
    gates = np.array([stage.gate for stage in chain.stages])
    driven = gates >= 0

    def gate_volts(time, volts):
        return np.where(driven, volts[np.maximum(gates, 0)], ramp.voltage(time))

    def derivative(time, volts, rate):
        gate = gate_volts(time, volts)
        current = np.array([_called(chain, k, time, "current", gate[k], volts[k]) for k in range(count)], dtype=float)
        return inverse @ (chain.input_coupling * rate + current)

    def jacobian(time, volts, rate):
        gate = gate_volts(time, volts)
        conductance = np.zeros((count, count))
        for k in range(count):
            by_gate, by_output = _called(chain, k, time, "slopes", gate[k], volts[k])
            conductance[k, k] = by_output
            if driven[k]:
                conductance[k, gates[k]] += by_gate
        return inverse @ conductance

    bounds = [0.0, *(t for t in ramp.times if 0.0 < t < stop), stop]
    volts = rest(chain, float(ramp.voltage(0.0)), chain.bounds(ramp))

    pieces = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        rate = ramp.slope(0.5 * (begin + end))
        piece = solve_ivp(
            derivative, (begin, end), volts, method=METHOD, args=(rate,), jac=jacobian,
            rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_VOLTS, dense_output=True,
        )
        if not piece.success:
            raise ChainError(f"the integration stopped at {piece.t[-1]:.4g} s: {piece.message}")
        pieces.append(piece)
        volts = piece.y[:, -1]

    time = np.concatenate([pieces[0].sol.ts, *(p.sol.ts[1:] for p in pieces[1:])])
    voltage = np.concatenate([pieces[0].y, *(p.y[:, 1:] for p in pieces[1:])], axis=1)
    solution = OdeSolution(time, [step for p in pieces for step in p.sol.interpolants])
    return Response(chain.nodes, time, voltage, solution, sum(p.nfev for p in pieces))


def _check_levels(slew_low: float, slew_high: float, output_edge: str) -> None:
    if not slew_low < slew_high:
        raise ChainError(f"slew_low must be below slew_high, got {slew_low:g} V and {slew_high:g} V")
    if output_edge not in EDGES:
        raise ChainError(f"edge must be rise or fall, got {output_edge!r}")


def delay_and_slew(
    chain: Chain, ramp: Ramp, load: float, stop: float, input_crossing: float,
    output_threshold: float, slew_low: float, slew_high: float, output_edge: str,
) -> tuple[float, float]:
    """Delay from input_crossing to the output threshold, and the time between the slew levels, in s.

    The figures are read as lumped.delay_and_slew reads them, so either model serves a caller.
    """
    _check_levels(slew_low, slew_high, output_edge)
    output = respond(chain, ramp, load, stop).waveform(chain.nodes[-1])
    try:
        return measure(output, input_crossing, output_threshold, slew_low, slew_high, output_edge)
    except LumpedError as error:
        raise ChainError(f"output {chain.nodes[-1]}: {error}") from error


# ngspice deck


def _table_lines(chain: Chain, index: int, gate: np.ndarray, output: np.ndarray) -> list[str]:
    """table2D's file as lines: sizes, the gate axis, the output axis, then one row per output voltage."""
    gates, outputs = np.meshgrid(gate, output)
    try:
        current = np.asarray(chain.stages[index].model.current(gates, outputs), dtype=float)
    except Exception as error:
        raise ChainError(
            f"the current into node {chain.nodes[index]} cannot be tabulated over gate {gate[0]:.4f} V to "
            f"{gate[-1]:.4f} V and node {output[0]:.4f} V to {output[-1]:.4f} V: {error}"
        ) from error

    def row(values):
        return " ".join(f"{value:.9g}" for value in values)

    return [str(gate.size), str(output.size), row(gate), row(output), *(row(line) for line in current)]


def _axis(low: float, high: float) -> np.ndarray:
    # rounded first, so that a span of a whole number of steps does not gain a line from its last bit
    return np.linspace(low, high, int(np.ceil(round((high - low) / TABLE_STEP_VOLTS, 6))) + 1)


def behaviour_job(
    chain: Chain, ramp: Ramp, load: float, stop: float, step: float, input_threshold: float,
    output_threshold: float, slew_low: float, slew_high: float, output_edge: str, label: str = "chain",
) -> Job:
    """The chain as an ngspice deck of table sources, capacitors and sensed coupling currents.

    Each stage's current is sampled every 5 mV over the box, and over the ramp's swing on the gate
    of the first stage, into a table2D file, which the deck writes from its control block before
    the run. The figures are the delay from the input's crossing of input_threshold, the slew,
    and each node's lowest and highest voltage.
    """
    _check_levels(slew_low, slew_high, output_edge)
    if load <= 0 or stop <= 0 or step <= 0:
        raise ChainError(f"load, stop and step must be positive, got {load:g} F, {stop:g} s and {step:g} s")
    if ramp.voltages[-1] == ramp.voltages[0]:
        raise ChainError("the input ramp ends where it starts, so it has no edge to measure from")
    low, high = chain.bounds(ramp)
    if min(ramp.voltages) < low or max(ramp.voltages) > high:
        raise ChainError(f"the input ramp leaves the box of {low:.4f} V to {high:.4f} V")

    # the first stage's gate is the input, which spans the ramp alone
    axis = _axis(low, high)
    input_axis = _axis(min(ramp.voltages), max(ramp.voltages))
    count = len(chain.stages)
    names = spelled(("delay", "slew", *(f"{end}_{k}" for k in range(count) for end in ("lowest", "highest"))))
    capacitance = chain.capacitance.copy()
    capacitance[-1, -1] += load

    stages = []
    for k, stage in enumerate(chain.stages):
        couplings = [("input", chain.input_coupling[k])] if chain.input_coupling[k] else []
        couplings += [(f"node{m}", -capacitance[k, m]) for m in range(count) if m != k and capacitance[k, m]]
        stages.append({
            "name": chain.nodes[k],
            "node": f"node{k}",
            "gate": "input" if stage.gate < 0 else f"node{stage.gate}",
            "capacitance": capacitance[k, k],
            "couplings": [(source, value / SENSE_FARADS) for source, value in couplings],
            "file": f"stage{k}.table",
            "lines": _table_lines(chain, k, input_axis if stage.gate < 0 else axis, axis),
            "lowest": names[f"lowest_{k}"],
            "highest": names[f"highest_{k}"],
        })
    sensed = sorted({source for item in stages for source, _ in item["couplings"]})

    params = {
        "nodes": chain.nodes,
        "relative_tolerance": DECK_RELATIVE_TOLERANCE,
        "ramp": list(zip(ramp.times, ramp.voltages)),
        "stages": stages,
        "sensed": sensed,
        "sense": SENSE_FARADS,
        "step": step,
        "stop": stop,
        "input_threshold": input_threshold,
        "input_edge": "rise" if ramp.voltages[-1] > ramp.voltages[0] else "fall",
        "output": f"node{count - 1}",
        "output_threshold": output_threshold,
        "output_edge": output_edge,
        "first_level": slew_low if output_edge == "rise" else slew_high,
        "last_level": slew_high if output_edge == "rise" else slew_low,
        "names": names,
    }
    return Job("chain_behaviour.sp", params, tuple(names), label=label)


def behaviour_figures(chain: Chain, ramp: Ramp, figures: dict) -> tuple[float, float]:
    """Delay and slew of a behaviour run, refused if a node left the box of its current tables.

    Outside its table table2D sets no output and prints nothing an error check would find, so
    the nodes' extremes are checked here.
    """
    low, high = chain.bounds(ramp)
    for k, name in enumerate(chain.nodes):
        lowest, highest = figures[f"lowest_{k}"], figures[f"highest_{k}"]
        if lowest < low or highest > high:
            raise ChainError(
                f"node {name} went from {lowest:.4f} V to {highest:.4f} V in the deck, "
                f"outside the tables' box of {low:.4f} V to {high:.4f} V"
            )
    return figures["delay"], figures["slew"]
