"""The first landing's driver model, kept as the baseline that the chain models are reported against.

Per arc, the output stage alone is swept in DC with its gate net forced and its own rails, and
each device's current is fitted to the printed modified alpha-power law. C_m and C_d come from
charge runs on the same stage and are held to an AC admittance. The gate of a multi-stage cell
is a straight ramp with the delay and transition measured once per input slew at the middle
load.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from ..characterise import logic
from ..characterise.cell import (
    EDGES,
    STEPS_PER_WINDOW,
    TransitionStore,
    delay_threshold,
    ramp_points,
    slew_levels,
)
from ..characterise.tables import RAMP_START, stop_time
from ..spice.runner import Job, Table, spelled
from . import DriverError
from . import stage as stages
from .fit import FitError, fit_device
from .lumped import Ramp

# The stage decks put 10 GOhm from every node to ground, where the characterisation decks have
# 1e15 Ohm. FAx1_ASAP7_75t_R finds no operating point at some points of its sweeps with more (CI
# at 0.595 V with A and B high, at tt). A node at VDD then leaks 70 pA, under 1e-5 of the
# on-current of any stage fitted here.
STAGE_SHUNT = 1e10

GATE_POINTS = 15
DRAIN_POINTS = 36

# A gate that swings less than this share of VDD in the DC transfer is not what switches the arc
GATE_SWING_SHARE = 0.9

# The input sweep of the DC transfer, in steps per VDD; an inverter's transfer in this kit
# crosses the rails within about 0.1 V of input, so 280 steps put some 40 points on it
TRANSFER_STEPS = 280

# Gate and input pairs given to the input's B source in the sweep
TRANSFER_POINTS = 57

# The DC currents at the output must add up to within this share of the on-current, or a
# device outside the traced stage carries current to the output
SEPARATION_SHARE = 1e-3

# Output ramps of the two charge runs. Each run holds the output for as long again after its
# ramp, since the gate net's RC passes charge with a lag of about 0.4 ps and a window that ends
# with the ramp missed 5 % of C_m at 5 ps. The DC current of the held stage then adds charge in
# proportion to the ramp time, and the two times take it out.
CHARGE_RAMPS = (10e-12, 20e-12)
CHARGE_STEPS = 2000
ADMITTANCE_FREQUENCY = 1e9

# Output biases of the AC check, 5 mV apart at tt. Where the held output switches another stage
# of the cell, as CON switches SN in FAx1_ASAP7_75t_R, the coupling back to the gate peaks within
# some 20 mV. On its CI to CON arc at tt, 15 biases put C_m 0.17 fF below the charge runs, and
# 141 and 561 biases both 0.05 fF above them.
ADMITTANCE_BIASES = 141

SWEEP_FIGURES = ("gate", "output", "pull_up", "pull_down", "into_output")
CHARGE_FIGURES = ("gate_charge", "output_charge")
ADMITTANCE_FIGURES = ("gate_capacitance", "output_capacitance")
RAMP_FIGURES = ("delay", "transition")


@dataclass(frozen=True)
class StageArc:
    """One arc's output stage: the arc, the gate net that switches it and where decks reach that net."""

    arc: logic.Arc
    gate_net: str
    gate_node: str

    @property
    def gate_is_pin(self) -> bool:
        return self.gate_net == self.arc.related.upper()

    @property
    def name(self) -> str:
        return f"{self.arc.related}->{self.arc.output} {self.arc.side_label}"


class StageDecks:
    """Parameters shared by the decks of one arc's output stage."""

    def __init__(self, context, netlist, stage_of, item: StageArc):
        self.context = context
        self.item = item
        stage = stage_of[item.arc.output]
        self.netlist_text = stages.stage_netlist(context.netlist, netlist, stage, [item.gate_node])
        ports = stages.stage_ports(netlist, stage, [item.gate_node])
        rails = {value: value.lower() for value in stages.STAGE_RAILS.values()}
        self.gate = item.arc.related if item.gate_is_pin else "gate"
        exposed = {} if item.gate_is_pin else {item.gate_node: "gate"}
        self.ports = [rails.get(port, exposed.get(port, port)) for port in ports]

    def params(self, **more) -> dict:
        context, arc = self.context, self.item.arc
        return {
            **context.base_params(),
            "stage_shunt": STAGE_SHUNT,
            "netlist": self.netlist_text,
            "ports": self.ports,
            "related": arc.related,
            "output": arc.output,
            "side": {pin: context.level(bit) for pin, bit in arc.side},
            "side_label": arc.side_label,
            "gate_net": self.item.gate_net,
            "gate": self.gate,
            **more,
        }

    def label(self, what: str) -> str:
        arc = self.item.arc
        side = "".join(f"{pin}{bit}" for pin, bit in arc.side)
        return f"{self.context.cell}-{arc.related}-{arc.output}-{side}-{what}"


def transfer_job(decks: StageDecks) -> Job:
    vdd = decks.context.corner.vdd
    step = vdd / TRANSFER_STEPS
    table = Table("transfer.txt", ("gate",), TRANSFER_STEPS + 1, scale="v-sweep")
    params = decks.params(
        output_level=vdd / 2,
        input_stop=vdd + step / 2,
        input_step=step,
        table=table.file,
        names=spelled(table.columns),
    )
    return Job("stage_transfer.sp", params, (), label=decks.label("transfer"), windowed=False, table=table)


def gate_transfer(decks: StageDecks, values: np.ndarray) -> dict:
    """Gate swing, and input levels along the transfer, from the transfer table."""
    vdd = decks.context.corner.vdd
    inputs, gate = values[0], values[1]
    swing = float(gate.max() - gate.min())
    found = {"low": float(gate.min()), "high": float(gate.max()), "swing": swing}
    if swing < GATE_SWING_SHARE * vdd:
        found["rejected"] = f"gate net {decks.item.gate_net} swings {swing:.3f} V of {vdd} V in the DC transfer"
        return found

    # the transfer must be monotonic to be inverted; the flat tails at the rails are dropped
    order = np.argsort(gate)
    slope = np.sign(gate[-1] - gate[0])
    if np.any(slope * np.diff(gate) < -1e-6 * vdd):
        found["rejected"] = f"gate net {decks.item.gate_net} does not move one way as {decks.item.arc.related} rises"
        return found
    levels = np.linspace(found["low"], found["high"], TRANSFER_POINTS)
    unique_gate, first = np.unique(gate[order], return_index=True)
    found["pairs"] = [(float(g), float(np.interp(g, unique_gate, inputs[order][first]))) for g in levels]
    return found


def sweep_job(decks: StageDecks, transfer: dict) -> Job:
    vdd = decks.context.corner.vdd
    drain_step = vdd / (DRAIN_POINTS - 1)
    gate_step = (transfer["high"] - transfer["low"]) / (GATE_POINTS - 1)
    table = Table("sweep.txt", SWEEP_FIGURES, GATE_POINTS * DRAIN_POINTS, scale="v-sweep")
    params = decks.params(
        transfer=None if decks.item.gate_is_pin else transfer["pairs"],
        drain_stop=vdd + drain_step / 2,
        drain_step=drain_step,
        gate_start=transfer["low"],
        gate_stop=transfer["high"] + gate_step / 2,
        gate_step=gate_step,
        table=table.file,
        names=spelled(SWEEP_FIGURES),
    )
    return Job("stage_sweep.sp", params, (), label=decks.label("sweep"), windowed=False, table=table)


def separation(name: str, pull_up, pull_down, into_output) -> float:
    """Share of the on-current by which pull-up less pull-down misses the net's own current."""
    on_current = max(np.abs(pull_up).max(), np.abs(pull_down).max())
    mismatch = float(np.abs(into_output + pull_up - pull_down).max())
    if mismatch > SEPARATION_SHARE * on_current:
        raise DriverError(
            f"{name}: pull-up less pull-down differs from the net's current by {mismatch:.3g} A of "
            f"{on_current:.3g} A, so a device outside the traced stage carries current"
        )
    return mismatch / on_current


def fit_stage(decks: StageDecks, values: np.ndarray) -> dict:
    vdd = decks.context.corner.vdd
    shape = (GATE_POINTS, DRAIN_POINTS)
    gate, output, pull_up, pull_down, into_output = (values[k + 1].reshape(shape) for k in range(len(SWEEP_FIGURES)))
    share = separation(f"{decks.context.cell} {decks.item.name}", pull_up, pull_down, into_output)
    try:
        nmos = fit_device(gate, output, pull_down, vdd)
        # the PMOS sees its gate and drain from VDD, so both axes are turned to rise
        pmos = fit_device(*(np.flip(vdd - values) for values in (gate, output)), np.flip(pull_up), vdd)
    except FitError as error:
        raise DriverError(f"{decks.context.cell} {decks.item.name}: {error}") from error
    return {"nmos": nmos, "pmos": pmos, "separation": share}


def _gate_input_level(decks: StageDecks, transfer: dict, gate_level: float) -> float | None:
    if decks.item.gate_is_pin:
        return None
    pairs = transfer["pairs"]
    return min((pairs[0], pairs[-1]), key=lambda pair: abs(pair[0] - gate_level))[1]


def charge_jobs(decks: StageDecks, transfer: dict) -> list[Job]:
    vdd = decks.context.corner.vdd
    jobs = []
    for gate_level, ramp in itertools.product((0.0, vdd), CHARGE_RAMPS):
        start = ramp
        params = decks.params(
            gate_level=gate_level,
            input_level=_gate_input_level(decks, transfer, gate_level),
            ramp_start=start,
            ramp_end=start + ramp,
            settled=start + 2 * ramp,
            step=ramp / CHARGE_STEPS,
            names=spelled(CHARGE_FIGURES),
        )
        jobs.append(Job("stage_charge.sp", params, CHARGE_FIGURES, label=decks.label("charge"), windowed=False))
    return jobs


def admittance_jobs(decks: StageDecks, transfer: dict) -> list[Job]:
    vdd = decks.context.corner.vdd
    biases = np.linspace(0.0, vdd, ADMITTANCE_BIASES)
    figures = tuple(f"{name}_{k}" for k in range(ADMITTANCE_BIASES) for name in ADMITTANCE_FIGURES)
    jobs = []
    for gate_level in (0.0, vdd):
        params = decks.params(
            gate_level=gate_level,
            input_level=_gate_input_level(decks, transfer, gate_level),
            biases=[float(f"{bias:.9g}") for bias in biases],
            frequency=ADMITTANCE_FREQUENCY,
            names=spelled(ADMITTANCE_FIGURES),
        )
        jobs.append(Job("stage_admittance.sp", params, figures, label=decks.label("admittance"), windowed=False))
    return jobs


def _swing_mean(values) -> float:
    """Mean of a small-signal capacitance over evenly spaced biases, by the trapezoid rule."""
    values = np.asarray(values, dtype=float)
    return float((values.sum() - 0.5 * (values[0] + values[-1])) / (len(values) - 1))


def capacitances(vdd: float, charges: list[dict], admittances: list[dict]) -> dict:
    """C_m and C_d, each the mean over the gate held low and high, and the same from the AC admittance.

    Two ramp times give charge Q = C VDD + t I_mean, so C = (Q_1 t_2 - Q_2 t_1) / ((t_2 - t_1) VDD).
    """
    first, second = CHARGE_RAMPS
    held = {}
    for index, level in enumerate(("low", "high")):
        runs = charges[2 * index : 2 * index + 2]
        gate, output = (
            (runs[0][name] * second - runs[1][name] * first) / ((second - first) * vdd) for name in CHARGE_FIGURES
        )
        figures = admittances[index]
        gate_ac, output_ac = (
            _swing_mean([figures[f"{name}_{k}"] for k in range(ADMITTANCE_BIASES)]) for name in ADMITTANCE_FIGURES
        )
        held[level] = {
            "miller": float(gate),
            "drain": float(output - gate),
            "miller_ac": gate_ac,
            "drain_ac": output_ac - gate_ac,
        }
    mean = {name: float(np.mean([held[level][name] for level in held])) for name in held["low"]}
    return {**mean, "held": held}


def gate_ramp_jobs(decks: StageDecks, store: TransitionStore, slews: list[float], load: float) -> list[tuple[str, float, Job]]:
    """Transients of the cell that time its internal gate net against the input, per input edge and slew.

    The window is the one the output's own transition would get, since the gate net switches first.
    """
    context, arc = decks.context, decks.item.arc
    vdd = context.corner.vdd
    jobs = []
    for input_edge, slew in itertools.product(EDGES, slews):
        full = context.full_ramp(slew)
        gate_edge = logic.other(arc.output_edge(input_edge))
        start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        first_level, last_level = slew_levels(context, gate_edge)
        stop = stop_time(full, *store.estimate(arc, arc.output_edge(input_edge), slew, load))
        params = decks.params(
            input_edge=input_edge,
            gate_edge=gate_edge,
            slew_label=f"{slew:g}",
            ramp=ramp_points(context, full, start, end),
            load=load * context.capacitance,
            input_threshold=delay_threshold(context, input_edge, "input"),
            gate_threshold=vdd / 2,
            first_level=first_level,
            last_level=last_level,
            stop=stop * context.time,
            step=stop * context.time / STEPS_PER_WINDOW,
            names=spelled(RAMP_FIGURES),
        )
        jobs.append((input_edge, slew, Job("gate_ramp.sp", params, RAMP_FIGURES, label=decks.label(f"gate-{input_edge}"))))
    return jobs


def input_crossing(context, input_edge: str, slew: float) -> float:
    """Time in seconds at which the input ramp passes its delay threshold."""
    share = delay_threshold(context, input_edge, "input") / context.corner.vdd
    rising_share = share if input_edge == "rise" else 1.0 - share
    return (RAMP_START + context.full_ramp(slew) * rising_share) * context.time


def input_ramp(context, input_edge: str, slew: float) -> Ramp:
    """The input pin's ramp as the transistor-level decks give it."""
    vdd = context.corner.vdd
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    corners = ramp_points(context, context.full_ramp(slew), start, end)
    return Ramp([time for time, _ in corners], [level for _, level in corners])


def gate_waveform(context, item: StageArc, input_edge: str, slew: float, gate_ramp: dict | None) -> Ramp:
    """The model's gate: the input ramp itself, or a straight ramp with the internal net's delay and transition."""
    if gate_ramp is None:
        return input_ramp(context, input_edge, slew)
    vdd = context.corner.vdd
    entry = gate_ramp[input_edge][f"{slew:g}"]
    crossing = input_crossing(context, input_edge, slew) + entry["delay"]
    gate_full = entry["transition"] / context.conventions.slew_span
    gate_edge = logic.other(item.arc.output_edge(input_edge))
    gate_start, gate_end = (0.0, vdd) if gate_edge == "rise" else (vdd, 0.0)
    return Ramp.linear(crossing - gate_full / 2, gate_full, gate_start, gate_end)
