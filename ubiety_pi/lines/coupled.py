"""Victim figures of the cell-driven buses, from the solvers and from the transistor-level run.

A functional scenario gives the victim's far-end crosstalk peak and its time from the
aggressor's input crossing; every other scenario gives the victim's 50 % delay from its own
input crossing to its far end. Both sides are read by the same code, and the delays are
judged as a share of the bound, |error| / max(5 % of the reference, 2 ps).
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path
from time import perf_counter

import numpy as np

from ..characterise.tables import BOUND_PERCENT, BOUND_PS, allowed_error
from ..drivers.library import chain, find_arc, read_cell
from . import fdtd, mrtd
from .buses import RISE, SCENARIOS, CellBus, Scenario, input_crossing
from .drivers import ChainDriver
from .xtalk import FigureError, crossing, vertex

SOLVERS = {"fdtd": (fdtd.simulate, "fdtd_cells"), "mrtd": (mrtd.simulate, "mrtd_cells")}
PICO = 1e-12


@dataclass(frozen=True)
class Model:
    """One arc's driver models at a corner, and the corner's supply."""

    found: dict
    arc: dict
    vdd: float


def arc_model(case: CellBus, corner: str, models: Path) -> Model:
    """The written driver arc that the case names at the corner; a left-out arc raises with its miss."""
    found = read_cell(models, corner, case.cell)
    named = case.at(corner).arc
    arc = find_arc(found, named.related, named.output, named.side)
    if arc.get("sense") != named.sense:
        raise FigureError(f"{case.name} at {corner}: the case's arc is {named.sense}, the model file's {arc.get('sense')}")
    return Model(found, arc, float(found["vdd"]))


def _input_edge(levels: tuple[int, int]) -> str:
    """The table of the input's final level: a held input takes that of the edge that ends there."""
    return "rise" if levels[1] == 1 else "fall"


def shared_chains(model: Model, form: str = "table") -> dict:
    """The arc's chains for a rising and a falling input, a stage that uses the same table on
    both edges sharing one current object, so that the driver reads it once for every line."""
    rise, fall = (chain(model.found, model.arc, edge, form) for edge in ("rise", "fall"))
    stages = tuple(
        replace(falling, model=rising.model) if entry["tables"]["rise"] == entry["tables"]["fall"] else falling
        for entry, rising, falling in zip(model.arc["chain"], rise.stages, fall.stages)
    )
    return {"rise": rise, "fall": replace(fall, stages=stages)}


def _columns(case: CellBus, corner: str, model: Model, victim: int, form: str):
    """Each line's chains and input levels over SCENARIOS."""
    arc = case.at(corner).arc
    built = shared_chains(model, form)
    chains, levels = [[], []], [[], []]
    for scenario in SCENARIOS:
        for line, output in enumerate(case.outputs(scenario, victim)):
            inputs = arc.input_levels(output)
            chains[line].append(built[_input_edge(inputs)])
            levels[line].append([level * model.vdd for level in inputs])
    return chains, levels


def _same_bus(cases: list[CellBus], corner: str) -> None:
    for case in cases[1:]:
        if bus_key(case, corner) != bus_key(cases[0], corner):
            raise FigureError(f"bus cases {cases[0].name} and {case.name} differ in their line, via, input ramp or load")


def cell_driver(cases: list[CellBus], corner: str, models: dict, victim: int = 1, form: str = "table") -> ChainDriver:
    """The near ends of one or more cases on the same bus, each case's scenarios as modes side by side."""
    _same_bus(cases, corner)
    chains, levels = [[], []], [[], []]
    for case in cases:
        more, inputs = _columns(case, corner, models[case.name], victim, form)
        for line in (0, 1):
            chains[line] += more[line]
            levels[line] += inputs[line]
    first = cases[0]
    return ChainDriver(chains, levels, first.start, first.ramp, np.full(2, first.via))


@dataclass(frozen=True)
class Run:
    """One solver run of cases side by side: each case's response, and the run's time in s."""

    responses: dict
    seconds: float
    steps: int


def solve_together(cases: list[CellBus], corner: str, solver: str, models: dict, victim: int = 1, form: str = "table") -> Run:
    """Cases on the same bus in one solver run over the longest of their windows.

    The solvers are causal, so a case's figures do not change with the window beyond its own.
    Each response is shaped (line, scenario, step) over SCENARIOS.
    """
    if solver not in SOLVERS:
        raise FigureError(f"solver {solver!r} is not one of {', '.join(SOLVERS)}")
    if len({case.name for case in cases}) != len(cases):
        raise FigureError("a bus case is given twice")
    simulate, cells = SOLVERS[solver]
    driver = cell_driver(cases, corner, models, victim, form)
    first = cases[0]
    window = max(case.at(corner).window for case in cases)
    begun = perf_counter()
    response = simulate(first.line, getattr(first, cells), driver, np.full(2, first.at(corner).load), window)
    seconds = perf_counter() - begun
    count = len(SCENARIOS)
    responses = {
        case.name: replace(
            response, near=response.near[:, index * count : (index + 1) * count], far=response.far[:, index * count : (index + 1) * count]
        )
        for index, case in enumerate(cases)
    }
    return Run(responses, seconds, len(response.time) - 1)


def solve(case: CellBus, corner: str, solver: str, model: Model, victim: int = 1, form: str = "table"):
    """Both lines' far and near ends in every scenario of one case, shaped (line, scenario, step)."""
    return solve_together([case], corner, solver, {case.name: model}, victim, form).responses[case.name]


def bus_key(case: CellBus, corner: str) -> tuple:
    """What cases must share to run side by side."""
    return (
        case.length, case.resistance, case.self_inductance, case.mutual_inductance, case.ground, case.coupling,
        case.via, case.start, case.ramp, case.mrtd_cells, case.fdtd_cells, case.at(corner).load,
    )


def victim_figures(case: CellBus, scenario: Scenario, vdd: float, time, far) -> dict:
    """The victim's figure in one scenario from its far-end waveform."""
    time, far = np.asarray(time, dtype=float), np.asarray(far, dtype=float)
    if time.shape != far.shape or time.size < 3:
        raise FigureError(f"{case.name} {scenario.name}: times and far-end voltages do not match")
    if not np.all(np.isfinite(far)):
        raise FigureError(f"{case.name} {scenario.name}: the far-end waveform is not finite")
    if scenario.mode == "functional":
        rail = scenario.victim[0] * vdd
        sense = 1.0 if rail == 0.0 else -1.0
        peak = int(np.argmax(sense * (far - rail)))
        if peak in (0, far.size - 1):
            raise FigureError(f"{case.name} {scenario.name}: the victim's peak is at the window's edge, {time[peak]:.4g} s")
        at, volts = vertex(time[peak - 1 : peak + 2], far[peak - 1 : peak + 2])
        return {"peak_v": volts, "height_v": sense * (volts - rail), "peak_time_s": at - input_crossing(case)}
    rising = scenario.victim == RISE
    delay = crossing(time, far, vdd / 2, rising, after=case.start) - input_crossing(case)
    return {"delay_s": delay}


def bound_share(model: float, reference: float) -> float:
    """|error| over the larger of 5 % of the reference and 2 ps."""
    return abs(model - reference) / allowed_error(reference, BOUND_PERCENT, BOUND_PS * PICO)


def compare(model: dict, reference: dict) -> dict:
    """Errors of one scenario's figures; a peak in V, a delay in s and as a share of its bound."""
    if set(model) != set(reference):
        raise FigureError(f"the figures {sorted(model)} and {sorted(reference)} differ")
    if "peak_v" in model:
        return {
            "peak_error_v": model["peak_v"] - reference["peak_v"],
            "peak_time_error_s": model["peak_time_s"] - reference["peak_time_s"],
        }
    return {
        "delay_error_s": model["delay_s"] - reference["delay_s"],
        "delay_share": bound_share(model["delay_s"], reference["delay_s"]),
    }
