"""The chain of stages against hand calculations, the one-stage model and the same chain in ngspice."""

import math
from dataclasses import dataclass

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq
from scipy.special import expit

from ubiety_pi.drivers import lumped
from ubiety_pi.drivers.chain import (
    SENSE_FARADS,
    Chain,
    ChainError,
    Stage,
    behaviour_figures,
    behaviour_job,
    delay_and_slew,
    respond,
)
from ubiety_pi.drivers.lumped import LumpedError, Ramp
from ubiety_pi.spice.runner import run

VDD = 0.7
BOX = (-0.3, VDD + 0.3)
STEP_AT = 10e-12
LOAD = 4e-15

# As in test_driver_lumped.py, a ramp over in 1e-18 s stands in for a step
STEP_TIME = 1e-18


@dataclass(frozen=True)
class Linear:
    """I = G_g (VDD - V_g) - G_o V_o in A, so that the rest voltage is G_g / G_o (VDD - V_g)."""

    gate_conductance: float
    output_conductance: float

    def current(self, gate, output):
        gate, output = np.asarray(gate, dtype=float), np.asarray(output, dtype=float)
        return self.gate_conductance * (VDD - gate) - self.output_conductance * output

    def slopes(self, gate, output):
        shape = np.broadcast(np.asarray(gate), np.asarray(output)).shape
        return np.full(shape, -self.gate_conductance), np.full(shape, -self.output_conductance)


@dataclass(frozen=True)
class Inverter:
    """Pull-up and pull-down in A, each switched by a logistic in the gate over width in V and
    shaped by a tanh in its own drain voltage over knee in V. With vdd, miller and drain it also
    serves the one-stage model as a Driver."""

    pull_up: float
    pull_down: float
    width: float = 0.04
    knee: float = 0.15
    vdd: float = VDD
    miller: float = 0.0
    drain: float = 0.0

    def _parts(self, gate, output):
        gate, output = np.asarray(gate, dtype=float), np.asarray(output, dtype=float)
        up = expit((0.5 * VDD - gate) / self.width)
        down = expit((gate - 0.5 * VDD) / self.width)
        return up, down, np.tanh((VDD - output) / self.knee), np.tanh(output / self.knee)

    def current(self, gate, output):
        up, down, high, low = self._parts(gate, output)
        return self.pull_up * up * high - self.pull_down * down * low

    def slopes(self, gate, output):
        up, down, high, low = self._parts(gate, output)
        by_gate = -(self.pull_up * up * (1 - up) * high + self.pull_down * down * (1 - down) * low) / self.width
        by_output = -(self.pull_up * up * (1 - high**2) + self.pull_down * down * (1 - low**2)) / self.knee
        return by_gate, by_output


@dataclass(frozen=True)
class Boxed:
    """A current that refuses an output outside low to high, as a swept table does."""

    inner: object
    low: float
    high: float

    def _check(self, output):
        output = np.asarray(output, dtype=float)
        outside = output[(output < self.low) | (output > self.high)]
        if outside.size:
            raise ValueError(f"output {outside.flat[0]:.4f} V is outside the sweep")

    def current(self, gate, output):
        self._check(output)
        return self.inner.current(gate, output)

    def slopes(self, gate, output):
        self._check(output)
        return self.inner.slopes(gate, output)


# A BUFx4-like pair: a small input inverter into the large output inverter. The output stage's
# gate-to-drain tie is 0.54 fF seen from its input and 0.70 fF seen from its output, 30 % apart.
FIRST = Inverter(60e-6, 50e-6)
SECOND = Inverter(240e-6, 200e-6)
BUFFER_K = np.array([[1.0e-15, -0.54e-15], [-0.70e-15, 1.2e-15]])
BUFFER_INPUT = np.array([0.15e-15, 0.0])
BUFFER_LOAD = 2e-15
BUFFER_SLEW = 20e-12
BUFFER_STOP = 150e-12


def buffer(capacitance=BUFFER_K) -> Chain:
    return Chain((Stage(FIRST, -1), Stage(SECOND, 0)), ("net", "Y"), capacitance, BUFFER_INPUT, box=BOX)


def edge_ramp(edge: str, full_time: float) -> Ramp:
    levels = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    return Ramp.linear(STEP_AT, full_time, *levels)


def within(value: float, reference: float) -> bool:
    """The deck's bound: 0.5 % or 0.2 ps, whichever is larger."""
    return abs(value - reference) <= max(0.005 * abs(reference), 0.2e-12)


# hand calculations


def single_stage_crossings(stage: Linear, capacitance: float, coupling: float, full_time: float, levels):
    """Times at which one linear stage, C dV/dt = c_in dV_in/dt + I, falls through levels after
    its input rises from 0 to VDD over full_time from STEP_AT.

    During the ramp V = A + B s + (V_0 - A) exp(-s / tau), and after it the node decays to zero
    with tau = C / G_o. Each level must be crossed after the ramp.
    """
    tau = capacitance / stage.output_conductance
    rate = VDD / full_time
    start = stage.gate_conductance / stage.output_conductance * VDD
    slope = -stage.gate_conductance * rate / stage.output_conductance
    offset = (coupling * rate + stage.gate_conductance * VDD) / stage.output_conductance - slope * tau
    after_ramp = offset + slope * full_time + (start - offset) * math.exp(-full_time / tau)
    assert all(level < after_ramp for level in levels)
    return [STEP_AT + full_time + tau * math.log(after_ramp / level) for level in levels]


@pytest.mark.parametrize("coupling", [0.0, 0.5e-15])
def test_one_linear_stage_discharges_as_rc(coupling):
    conductance = 1e-4
    capacitance = 1e-15
    chain = Chain((Stage(Linear(conductance, conductance), -1),), ("Y",), [[capacitance]], [coupling])
    tau = (capacitance + LOAD) / conductance

    # the step lifts the node by c_in / (C + C_L) of VDD before it decays
    kick = 1 + coupling / (capacitance + LOAD)

    delay, slew = delay_and_slew(
        chain, edge_ramp("rise", STEP_TIME), LOAD, STEP_AT + 8 * tau, STEP_AT, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "fall"
    )

    assert delay == pytest.approx(math.log(2 * kick) * tau, rel=1e-4)
    assert slew == pytest.approx(math.log(4) * tau, rel=1e-4)


def test_one_linear_stage_on_a_ramp_matches_its_closed_form():
    stage = Linear(1.2e-4, 1e-4)
    chain = Chain((Stage(stage, -1),), ("Y",), [[1e-15]], [0.5e-15])
    full_time = 2e-12
    middle, first, last = single_stage_crossings(stage, 1e-15 + LOAD, 0.5e-15, full_time, (0.5 * VDD, 0.8 * VDD, 0.2 * VDD))

    delay, slew = delay_and_slew(
        chain, edge_ramp("rise", full_time), LOAD, 200e-12, STEP_AT + 0.5 * full_time,
        0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "fall",
    )

    assert delay == pytest.approx(middle - STEP_AT - 0.5 * full_time, rel=1e-4)
    assert slew == pytest.approx(last - first, rel=1e-4)
    assert slew == pytest.approx(math.log(4) * (1e-15 + LOAD) / 1e-4, rel=1e-4)


TWO_K = np.array([[2e-15, -0.5e-15], [-0.8e-15, 3e-15]])
TWO_INPUT = np.array([0.4e-15, 0.1e-15])
TWO_STAGES = (Linear(1e-4, 1e-4), Linear(2e-4, 2e-4))
TWO_RAMP_TIME = 15e-12


def two_node_closed_form(time: np.ndarray) -> np.ndarray:
    """[node, time] of the linear two-node chain on a rising ramp, by matrix exponential.

    With K dV/dt = c_in r + A V + b V_in + e on each piece, the ramp's piece has the particular
    solution alpha + beta s, beta = -M^-1 q and alpha = M^-1 (beta - p), where M = K^-1 A,
    p = K^-1 (c_in r + e) and q = K^-1 b r. After the ramp the nodes decay to -A^-1 (e + b VDD).
    """
    capacitance = TWO_K + np.diag([0.0, LOAD])
    first, second = TWO_STAGES
    conductance = np.array([[-first.output_conductance, 0.0], [-second.gate_conductance, -second.output_conductance]])
    by_input = np.array([-first.gate_conductance, 0.0])
    constant = np.array([first.gate_conductance, second.gate_conductance]) * VDD
    inverse = np.linalg.inv(capacitance)
    system = inverse @ conductance
    rate = VDD / TWO_RAMP_TIME

    at_rest = -np.linalg.solve(conductance, constant)
    forced = inverse @ (TWO_INPUT * rate + constant)
    growth = inverse @ by_input * rate
    beta = -np.linalg.solve(system, growth)
    alpha = np.linalg.solve(system, beta - forced)
    final = -np.linalg.solve(conductance, constant + by_input * VDD)

    def on_ramp(elapsed):
        return alpha + beta * elapsed + expm(system * elapsed) @ (at_rest - alpha)

    ramp_end = on_ramp(TWO_RAMP_TIME)
    columns = []
    for moment in time:
        if moment <= STEP_AT:
            columns.append(at_rest)
        elif moment <= STEP_AT + TWO_RAMP_TIME:
            columns.append(on_ramp(moment - STEP_AT))
        else:
            columns.append(final + expm(system * (moment - STEP_AT - TWO_RAMP_TIME)) @ (ramp_end - final))
    return np.array(columns).T


def test_two_node_chain_matches_its_matrix_exponential():
    chain = Chain(tuple(Stage(stage, gate) for stage, gate in zip(TWO_STAGES, (-1, 0))), ("net", "Y"), TWO_K, TWO_INPUT)
    ramp = edge_ramp("rise", TWO_RAMP_TIME)
    response = respond(chain, ramp, LOAD, 150e-12)
    times = np.linspace(0.0, 150e-12, 301)

    assert np.abs(response.dense(times) - two_node_closed_form(times)).max() < 1e-4 * VDD

    def crossing(level):
        return brentq(lambda t: two_node_closed_form([t])[1, 0] - level, STEP_AT, 150e-12, xtol=1e-18)

    delay, slew = delay_and_slew(
        chain, ramp, LOAD, 150e-12, STEP_AT + 0.5 * TWO_RAMP_TIME, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "rise"
    )
    assert delay == pytest.approx(crossing(0.5 * VDD) - STEP_AT - 0.5 * TWO_RAMP_TIME, rel=1e-4)
    assert slew == pytest.approx(crossing(0.8 * VDD) - crossing(0.2 * VDD), rel=1e-4)


def test_nodes_start_at_rest_stage_by_stage():
    chain = buffer()
    response = respond(chain, edge_ramp("rise", BUFFER_SLEW), BUFFER_LOAD, 5e-12)

    net, output = response.voltage[:, 0]
    assert abs(FIRST.current(0.0, net)) < 1e-12
    assert abs(SECOND.current(net, output)) < 1e-12
    assert net > 0.99 * VDD and output < 0.01 * VDD
    assert np.abs(response.voltage[:, -1] - response.voltage[:, 0]).max() < 1e-6


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_stage_chain_matches_the_lumped_model(edge):
    driver = Inverter(200e-6, 160e-6, miller=0.6e-15, drain=0.9e-15)
    chain = Chain((Stage(driver, -1),), ("Y",), [[driver.miller + driver.drain]], [driver.miller])
    ramp = edge_ramp(edge, 20e-12)
    output_edge = "fall" if edge == "rise" else "rise"
    arguments = (ramp, 3e-15, 120e-12, STEP_AT + 10e-12, 0.5 * VDD, 0.3 * VDD, 0.9 * VDD, output_edge)

    assert delay_and_slew(chain, *arguments) == pytest.approx(lumped.delay_and_slew(driver, *arguments), rel=1e-5)


@pytest.mark.parametrize("model", [Inverter(240e-6, 200e-6), Inverter(50e-6, 80e-6, width=0.06, knee=0.1)])
def test_stand_in_slopes_are_the_derivatives_of_its_current(model):
    gate, output = np.meshgrid(np.linspace(-0.2, 0.9, 12), np.linspace(-0.25, 0.95, 13))
    step = 1e-7
    by_gate, by_output = model.slopes(gate, output)

    along_gate = (model.current(gate + step, output) - model.current(gate - step, output)) / (2 * step)
    along_output = (model.current(gate, output + step) - model.current(gate, output - step)) / (2 * step)
    assert by_gate == pytest.approx(along_gate, rel=1e-5, abs=1e-12)
    assert by_output == pytest.approx(along_output, rel=1e-5, abs=1e-12)


def test_transposed_capacitance_moves_the_rising_output():
    ramp = edge_ramp("rise", BUFFER_SLEW)
    arguments = (ramp, BUFFER_LOAD, BUFFER_STOP, STEP_AT + 0.5 * BUFFER_SLEW, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD, "rise")

    delay, slew = delay_and_slew(buffer(), *arguments)
    swapped_delay, swapped_slew = delay_and_slew(buffer(BUFFER_K.T), *arguments)

    assert not within(swapped_delay, delay)
    assert not within(swapped_slew, slew)


# errors


def test_current_outside_its_box_stops_the_run_with_node_and_time():
    # A Miller tie of 2 fF against 2 fF of node and load lifts the output to 0.752 V, just past the 0.75 V sweep.
    model = Boxed(Inverter(200e-6, 160e-6), -0.05, VDD + 0.05)
    chain = Chain((Stage(model, -1),), ("Y",), [[1e-15]], [2e-15], box=(-0.05, VDD + 0.05))

    with pytest.raises(ChainError, match=r"node Y failed at 1\.\d+e-11 s.*outside the sweep"):
        respond(chain, edge_ramp("rise", 20e-12), 1e-15, 100e-12)

    wider = Boxed(Inverter(200e-6, 160e-6), -0.3, VDD + 0.5)
    chain = Chain((Stage(wider, -1),), ("Y",), [[1e-15]], [2e-15], box=(-0.05, VDD + 0.05))
    assert respond(chain, edge_ramp("rise", 20e-12), 1e-15, 100e-12).voltage[0].max() > VDD + 0.05


@pytest.mark.parametrize("gate_conductance, rests", [(1.42e-4, True), (1.44e-4, False)])
def test_rest_voltage_must_lie_inside_the_box(gate_conductance, rests):
    # rest 0.994 V just inside the box's 1.0 V, and 1.008 V just past it
    chain = Chain((Stage(Linear(gate_conductance, 1e-4), -1),), ("Y",), [[1e-15]], [0.0])
    ramp = edge_ramp("rise", 20e-12)

    if rests:
        assert respond(chain, ramp, LOAD, 1e-12).voltage[0, 0] == pytest.approx(gate_conductance / 1e-4 * VDD, abs=1e-12)
    else:
        with pytest.raises(ChainError, match="node Y has no rest voltage between -0.3000 V and 1.0000 V"):
            respond(chain, ramp, LOAD, 1e-12)


def test_default_box_runs_past_the_input_swing_either_way():
    chain = Chain((Stage(Linear(1e-4, 1e-4), -1),), ("Y",), [[1e-15]], [0.0])

    assert chain.bounds(edge_ramp("rise", 1e-12)) == pytest.approx(BOX)
    assert chain.bounds(edge_ramp("fall", 1e-12)) == pytest.approx(BOX)
    boxed = Chain(chain.stages, chain.nodes, [[1e-15]], [0.0], box=(-0.1, 0.8))
    assert boxed.bounds(edge_ramp("rise", 1e-12)) == (-0.1, 0.8)


STAGE = Stage(Linear(1e-4, 1e-4), -1)
PAIR = (STAGE, Stage(STAGE.model, 0))
NAMES = ("A", "Y")
DIAGONAL = np.eye(2) * 1e-15
NO_COUPLING = [0.0, 0.0]


@pytest.mark.parametrize(
    "stages, nodes, capacitance, coupling, box, message",
    [
        ((), (), np.zeros((0, 0)), [], None, "at least one stage"),
        (PAIR, ("A",), DIAGONAL, NO_COUPLING, None, "one node name per stage, got 1 for 2"),
        (PAIR, ("A", "A"), DIAGONAL, NO_COUPLING, None, "must differ"),
        (PAIR, NAMES, np.eye(3) * 1e-15, NO_COUPLING, None, r"K must be 2 by 2 for 2 stages, got shape \(3, 3\)"),
        (PAIR, NAMES, np.ones(2) * 1e-15, NO_COUPLING, None, r"K must be 2 by 2"),
        (PAIR, NAMES, DIAGONAL, [0.0], None, r"c_in must hold one value per stage, 2, got shape \(1,\)"),
        (PAIR, NAMES, [[1e-15, np.nan], [0.0, 1e-15]], NO_COUPLING, None, "finite"),
        (PAIR, NAMES, [[1e-15, 0.0], [0.0, 0.0]], NO_COUPLING, None, r"K\[1, 1\] of node Y must be positive, got 0 F"),
        (PAIR, NAMES, [[-1e-18, 0.0], [0.0, 1e-15]], NO_COUPLING, None, r"K\[0, 0\] of node A must be positive"),
        ((STAGE, Stage(STAGE.model, 1)), NAMES, DIAGONAL, NO_COUPLING, None, r"stage 1 \(Y\) takes its gate from 1, which"),
        ((Stage(STAGE.model, 0),), ("Y",), [[1e-15]], [0.0], None, r"stage 0 \(Y\) takes its gate from 0"),
        ((Stage(STAGE.model, -2),), ("Y",), [[1e-15]], [0.0], None, "takes its gate from -2"),
        ((Stage(STAGE.model, 0.0),), ("Y",), [[1e-15]], [0.0], None, "takes its gate from 0.0"),
        ((STAGE, STAGE), NAMES, DIAGONAL, NO_COUPLING, None, "node A is the gate of no stage"),
        ((STAGE,), ("Y",), [[1e-15]], [0.0], (1.0, -0.3), "lower to a higher"),
        ((STAGE,), ("Y",), [[1e-15]], [0.0], (0.5, 0.5), "lower to a higher"),
    ],
)
def test_bad_chain_raises(stages, nodes, capacitance, coupling, box, message):
    with pytest.raises(ChainError, match=message):
        Chain(stages, nodes, capacitance, coupling, box=box)


def test_chain_just_inside_its_limits_is_taken():
    chain = Chain(PAIR, NAMES, [[1e-21, -2e-15], [-3e-15, 1e-21]], NO_COUPLING, box=(0.49, 0.5))

    assert chain.capacitance[0, 0] == 1e-21
    assert chain.box == (0.49, 0.5)


def test_chain_errors_are_lumped_errors_too():
    chain = Chain((STAGE,), ("Y",), [[1e-15]], [0.0])
    ramp = edge_ramp("rise", STEP_TIME)
    levels = (STEP_AT, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD)
    tau = (1e-15 + LOAD) / 1e-4

    with pytest.raises(ChainError, match="output Y: the output never falls through 0.14"):
        delay_and_slew(chain, ramp, LOAD, STEP_AT + 1.2 * tau, *levels, "fall")
    with pytest.raises(LumpedError, match="never rises"):
        delay_and_slew(chain, ramp, LOAD, STEP_AT + 5 * tau, *levels, "rise")
    with pytest.raises(ChainError, match="below"):
        delay_and_slew(chain, ramp, LOAD, 100e-12, STEP_AT, 0.5 * VDD, 0.8 * VDD, 0.2 * VDD, "fall")
    with pytest.raises(ChainError, match="edge"):
        delay_and_slew(chain, ramp, LOAD, 100e-12, *levels, "down")
    with pytest.raises(ChainError, match="positive"):
        respond(chain, ramp, 0.0, 100e-12)
    with pytest.raises(ChainError, match="no node 'Z'"):
        respond(chain, ramp, LOAD, 1e-12).waveform("Z")


def test_capacitance_made_singular_by_the_load_raises():
    # With the load K is [[1, -5], [-1, 5]] fF, whose rows are in proportion.
    chain = Chain(PAIR, NAMES, [[1e-15, -5e-15], [-1e-15, 1e-15]], NO_COUPLING)

    with pytest.raises(ChainError, match="K with the load of 4e-15 F on Y is singular"):
        respond(chain, edge_ramp("rise", 1e-12), LOAD, 1e-12)
    assert respond(chain, edge_ramp("rise", 1e-12), 4.1e-15, 1e-12).voltage.shape[0] == 2


# the ngspice deck


def buffer_job(edge: str, capacitance=BUFFER_K):
    """The buffer's deck; the buffer does not invert, so the output edge is the input's."""
    return behaviour_job(
        buffer(capacitance), edge_ramp(edge, BUFFER_SLEW), BUFFER_LOAD, BUFFER_STOP, 0.1e-12,
        0.5 * VDD, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD, edge, label=f"buffer-{edge}",
    )


def test_deck_tables_hold_rows_of_output_and_columns_of_gate():
    # The gate and output conductances differ, so a table written the other way round differs too.
    stage = Linear(1.2e-4, 1e-4)
    chain = Chain((Stage(stage, -1),), ("Y",), [[1e-15]], [0.0], box=(-0.1, 0.8))
    job = behaviour_job(chain, edge_ramp("rise", 1e-12), LOAD, 50e-12, 0.1e-12, 0.35, 0.35, 0.14, 0.56, "fall")
    (table,) = job.params["stages"]
    lines = table["lines"]

    # the first stage's gate is the input, so its axis spans the ramp alone
    gate, output = np.linspace(0.0, 0.7, 141), np.linspace(-0.1, 0.8, 181)
    assert lines[:2] == ["141", "181"]
    assert np.array([float(word) for word in lines[2].split()]) == pytest.approx(gate, abs=1e-12)
    assert np.array([float(word) for word in lines[3].split()]) == pytest.approx(output, abs=1e-12)
    rows = np.array([[float(word) for word in line.split()] for line in lines[4:]])
    assert rows.shape == (181, 141)
    for row, column in ((0, 140), (180, 0), (37, 101)):
        assert rows[row, column] == pytest.approx(float(stage.current(gate[column], output[row])), rel=1e-8)


def test_deck_couples_each_node_by_its_own_row_of_k():
    deck = buffer_job("rise").deck()

    assert f"c0 node0 0 {BUFFER_K[0, 0]}\n" in deck
    assert f"c1 node1 0 {BUFFER_K[1, 1] + BUFFER_LOAD}\n" in deck
    assert f"f0_input 0 node0 vsense_input {BUFFER_INPUT[0] / SENSE_FARADS}\n" in deck
    assert f"f0_node1 0 node0 vsense_node1 {-BUFFER_K[0, 1] / SENSE_FARADS}\n" in deck
    assert f"f1_node0 0 node1 vsense_node0 {-BUFFER_K[1, 0] / SENSE_FARADS}\n" in deck
    assert "f1_input" not in deck
    assert "astage1 node0 node1 %id(0 node1) table1" in deck


def test_deck_refuses_a_ramp_outside_the_box_and_a_flat_ramp():
    chain = buffer()

    with pytest.raises(ChainError, match="leaves the box"):
        behaviour_job(chain, Ramp.linear(STEP_AT, 1e-12, 0.0, 1.01), LOAD, 50e-12, 0.1e-12, 0.35, 0.35, 0.14, 0.56, "rise")
    with pytest.raises(ChainError, match="no edge"):
        behaviour_job(chain, Ramp((0.0, 1e-12), (0.2, 0.2)), LOAD, 50e-12, 0.1e-12, 0.35, 0.35, 0.14, 0.56, "rise")
    with pytest.raises(ChainError, match="cannot be tabulated"):
        boxed = Chain((Stage(Boxed(FIRST, 0.0, VDD), -1), Stage(SECOND, 0)), ("net", "Y"), BUFFER_K, BUFFER_INPUT, box=BOX)
        behaviour_job(boxed, edge_ramp("rise", 1e-12), LOAD, 50e-12, 0.1e-12, 0.35, 0.35, 0.14, 0.56, "rise")


@pytest.mark.parametrize("node, lowest, highest, passes", [
    (0, -0.3, 1.0, True), (1, -0.3, 1.0, True), (0, -0.3001, 0.5, False), (1, 0.0, 1.0001, False),
])
def test_deck_figures_are_refused_past_the_box(node, lowest, highest, passes):
    figures = {"delay": 1e-11, "slew": 2e-11, "lowest_0": 0.0, "highest_0": VDD, "lowest_1": 0.0, "highest_1": VDD}
    figures.update({f"lowest_{node}": lowest, f"highest_{node}": highest})
    ramp = edge_ramp("rise", 1e-12)

    if passes:
        assert behaviour_figures(buffer(), ramp, figures) == (1e-11, 2e-11)
    else:
        with pytest.raises(ChainError, match=f"node {('net', 'Y')[node]} went from"):
            behaviour_figures(buffer(), ramp, figures)


@pytest.mark.spice
def test_linear_stage_deck_discharges_as_rc(tmp_path):
    # G_g is 1.2 G_o, so a table read with its axes swapped rests at VDD instead of 0.84 V.
    stage = Linear(1.2e-4, 1e-4)
    full_time = 2e-12
    chain = Chain((Stage(stage, -1),), ("Y",), [[1e-15]], [0.5e-15], box=BOX)
    levels = (0.5 * VDD, 0.2 * VDD, 0.8 * VDD)
    middle, first, last = single_stage_crossings(stage, 1e-15 + LOAD, 0.5e-15, full_time, (0.5 * VDD, 0.8 * VDD, 0.2 * VDD))
    job = behaviour_job(chain, edge_ramp("rise", full_time), LOAD, 200e-12, 0.1e-12, 0.5 * VDD, *levels, "fall")

    delay, slew = behaviour_figures(chain, edge_ramp("rise", full_time), run(job, tmp_path, osdi=None))

    assert delay == pytest.approx(middle - STEP_AT - 0.5 * full_time, rel=1e-3)
    assert slew == pytest.approx(last - first, rel=1e-3)


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_buffer_matches_its_ngspice_deck(edge, tmp_path):
    ramp = edge_ramp(edge, BUFFER_SLEW)
    arguments = (ramp, BUFFER_LOAD, BUFFER_STOP, STEP_AT + 0.5 * BUFFER_SLEW, 0.5 * VDD, 0.2 * VDD, 0.8 * VDD, edge)

    delay, slew = behaviour_figures(buffer(), ramp, run(buffer_job(edge), tmp_path, osdi=None))

    expected = delay_and_slew(buffer(), *arguments)
    assert within(delay, expected[0]) and within(slew, expected[1])
    if edge == "rise":
        swapped = delay_and_slew(buffer(BUFFER_K.T), *arguments)
        assert not within(delay, swapped[0]) and not within(slew, swapped[1])
