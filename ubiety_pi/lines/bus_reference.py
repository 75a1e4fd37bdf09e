"""The transistor-level reference of a cell-driven bus case.

Each line is driven by the case's cell through the V1 via and ends in the load pin's capacitance,
and the two lines are the ladder of symmetric pi segments of ladder.py. The solvers with fitted
cell drivers are judged against these waveforms on the victim's crosstalk peak and 50 % delays.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..characterise.cell import Context
from ..spice.runner import Job, Table, run_all
from .buses import SCENARIOS, CellBus, Scenario, input_source
from .cases import CaseError

# rows from 0 to the window; twice as many move no case's 50 % crossings or peaks by 0.003 ps or 0.003 mV at tt
TABLE_STEPS = 2000
TABLE_FILE = "bus.txt"
COLUMNS = ("v(far0)", "v(far1)", "v(near0)", "v(near1)", "v(out0)", "v(out1)")

# The step is held to the larger of a share of the input ramp and a share of the window. On 200 um
# the ramp's 80th, 0.625 ps, is 0.06 mV on the far end from a step four times smaller, where its
# 20th is 1 mV off. The window's share takes over on 1 mm only, whose far ends move over
# nanoseconds: on invx8_m2_1mm at tt a step of the ramp's 20th moves the far ends by 0.005 mV and
# the figures by 0.1 ps against its 80th, and its eight runs took 12.7 s against 23.7 s at a 40th.
MAXIMUM_STEPS_PER_RAMP = 80
MAXIMUM_STEPS_PER_WINDOW = 4000

# The default chgtol of 1e-14 C is more than a segment holds, so the held step and not reltol sets
# the error: reltol 1e-4 and 1e-6 move the far end by under 0.04 mV. Neither is safe besides. At
# 1e-4 BUFx4_ASAP7_75t_L stalls in Newton iterations while its input is still flat (40 s against
# 1 s a run, at some table steps), and at 1e-6 no operating point of FAx1_ASAP7_75t_R is found.
GEAR_OPTIONS = "method=gear"

# on a line of a hundredth of M2's resistance, 0.2 mV from a step 16 times smaller, where gear is 0.5 mV off
TRAPEZOIDAL_OPTIONS = "trtol=1 chgtol=1e-22"

SUPPLY_NODES = {"VDD": "vdd", "VSS": "vss"}


@dataclass(frozen=True)
class Waveforms:
    """One scenario's waveforms at both lines' far end, near end and cell output, shaped (line, step)."""

    time: np.ndarray
    far: np.ndarray
    near: np.ndarray
    out: np.ndarray


def _scenario(scenario: Scenario | str) -> Scenario:
    if isinstance(scenario, Scenario):
        return scenario
    for known in SCENARIOS:
        if known.name == scenario:
            return known
    raise CaseError(f"scenario {scenario!r} is not one of {', '.join(known.name for known in SCENARIOS)}")


def _check_context(context: Context, case: CellBus, corner: str) -> None:
    if context.cell != case.cell:
        raise CaseError(f"bus case {case.name} is driven by {case.cell}, the context is of {context.cell}")
    if context.corner.name != corner:
        raise CaseError(f"bus case {case.name} at {corner} given a context at {context.corner.name}")


def _edge(levels: tuple[int, int]) -> str:
    if levels[0] == levels[1]:
        return "held high" if levels[0] else "held low"
    return "rise" if levels[1] else "fall"


def _driver(context: Context, case: CellBus, corner: str, line: int, output_levels: tuple[int, int]) -> dict:
    """One line's cell instance: its nodes in port order, the related input's PWL and the held side inputs."""
    arc = case.at(corner).arc
    input_levels = arc.input_levels(output_levels)
    unknown = [pin for pin in (arc.related, arc.output, *arc.side) if pin not in context.ports]
    if unknown:
        raise CaseError(f"bus case {case.name} at {corner}: {case.cell} has no pin {', '.join(unknown)}")
    missing = [pin for pin in context.inputs if pin != arc.related and pin not in arc.side]
    if missing:
        raise CaseError(f"bus case {case.name} at {corner}: the arc leaves input {', '.join(missing)} of {case.cell} open")

    nodes, held = [], {}
    for port in context.ports:
        if port.upper() in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port.upper()])
        elif port == arc.related:
            nodes.append(f"in{line}")
        elif port == arc.output:
            nodes.append(f"out{line}")
        elif port in arc.side:
            node = f"{port.lower()}_{line}"
            held[node] = context.level(arc.side[port])
            nodes.append(node)
        else:
            # another output, left open as the characterisation decks leave it
            nodes.append(f"{port.lower()}_{line}")
    return {
        "nodes": nodes,
        "held": held,
        "input": input_source(case, input_levels, context.corner.vdd),
        "input_edge": _edge(input_levels),
        "output_edge": _edge(output_levels),
    }


def bus_job(context: Context, case: CellBus, corner: str, scenario: Scenario | str, victim: int = 1) -> Job:
    """The ngspice job of one scenario: both cells, both vias, the ladder and the loads."""
    _check_context(context, case, corner)
    scenario = _scenario(scenario)
    setting = case.at(corner)
    segments = case.ladder_segments
    piece = case.length / segments
    maximum_step = max(case.ramp / MAXIMUM_STEPS_PER_RAMP, setting.window / MAXIMUM_STEPS_PER_WINDOW)

    # gear where the line's L/R is below the step, as in ladder.py: M2's is 9.5 fs
    stiff = case.self_inductance / case.resistance < maximum_step
    outputs = case.outputs(scenario, victim)
    params = {
        **context.base_params(),
        "case": case.name,
        "scenario": scenario.name,
        "victim": victim,
        "corner": corner,
        "related": setting.arc.related,
        "output": setting.arc.output,
        "drivers": [_driver(context, case, corner, line, outputs[line]) for line in (0, 1)],
        "options": GEAR_OPTIONS if stiff else TRAPEZOIDAL_OPTIONS,
        "via": case.via,
        "load": setting.load,
        "segments": segments,
        "resistance": case.resistance * piece,
        "inductance": case.self_inductance * piece,
        "coupling_factor": case.mutual_inductance / case.self_inductance,
        "ground": case.ground * piece,
        "coupling": case.coupling * piece,
        "step": setting.window / TABLE_STEPS,
        "stop": setting.window,
        "maximum_step": maximum_step,
        "saved": [column[2:-1] for column in COLUMNS],
        "table": TABLE_FILE,
        "columns": COLUMNS,
    }
    table = Table(TABLE_FILE, COLUMNS, TABLE_STEPS + 1)
    label = f"{case.name}-{corner}-{scenario.name}-v{victim}-{segments}"
    return Job("coupled_bus.sp", params, (), label=label, windowed=False, table=table)


def references(pairs: list[tuple[Context, CellBus]], corner: str, victim: int = 1) -> dict[str, dict[str, Waveforms]]:
    """Waveforms of every scenario of SCENARIOS per case, the runs of all cases in one pool.

    Each case comes with the context of its cell, and all contexts must share the build folder,
    the OSDI model and the worker count that the pool takes.
    """
    if not pairs:
        return {}
    names = [case.name for _, case in pairs]
    if len(set(names)) != len(names):
        raise CaseError(f"a bus case is given twice among {', '.join(names)}")
    first = pairs[0][0]
    for context, case in pairs:
        if (context.root, context.kit.osdi, context.workers) != (first.root, first.kit.osdi, first.workers):
            raise CaseError(
                f"bus case {case.name}: its context runs in another build folder, model or pool than {names[0]}'s"
            )

    jobs = [bus_job(context, case, corner, scenario, victim) for context, case in pairs for scenario in SCENARIOS]
    title = f"{corner} bus {names[0]}" if len(names) == 1 else f"{corner} buses"
    results = iter(run_all(jobs, first.root, first.kit.osdi, first.workers, title=title))
    found = {}
    for name in names:
        found[name] = {}
        for scenario in SCENARIOS:
            _, table = next(results)
            found[name][scenario.name] = Waveforms(table[0], table[1:3], table[3:5], table[5:7])
    return found


def reference(context: Context, case: CellBus, corner: str, victim: int = 1) -> dict[str, Waveforms]:
    """Waveforms of every scenario of SCENARIOS, all run in one pool."""
    return references([(context, case)], corner, victim)[case.name]
