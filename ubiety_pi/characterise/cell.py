"""Characterisation of one cell at one corner from our own ngspice runs.

The logic function comes from a DC truth table and must equal the platform Liberty's; arcs and
side states follow from that table. Delay, slew and internal energy are simulated on the kit's
index grid, and a row or column is added wherever bilinear interpolation misses a simulated
midpoint by more than half the specification's bound.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ..kit import Conventions, Corner, Kit, KitError, subcircuit_ports, unit_scale
from ..spice.runner import Job, run_all, spelled
from . import logic
from .tables import (
    BOUND_PERCENT,
    BOUND_PS,
    RAMP_START,
    allowed_error,
    interpolate,
    merge_index,
    midpoints,
    stop_time,
)

# A midpoint whose interpolation error uses more than this share of the bound gets its row and
# column. The other half is kept for what our midpoints cannot see: signoff judges a point of
# its own choosing between grid points, simulated with its own deck.
REFINE_SHARE = 0.5
REFINE_ROUNDS = 3
MAX_INDEX_POINTS = 13
STEPS_PER_WINDOW = 1000

# Without these corners, a step of a long window could cross the input ramp in two or three
# steps. FAx1_ASAP7_75t_R at tt, A rising at 10 ps into 46 fF with B and CI high, then stops
# on "timestep too small" at a 5.1 ps step. With ten pieces its delay and slew come within
# 0.001 % of a run whose step is held to 1 ps.
RAMP_PIECES = 10

SUPPLY_PINS = ("VDD", "VSS")

# rshunt of the deck header in Ohm, as written into the deck, so that every other deck keeps its text
SHUNT_OHMS = "1e15"
CELL_SHUNT_OHMS = {
    # with A, B and CI high no operating point is found under 1e15, nor under 2e14 or 1e14
    ("FAx1_ASAP7_75t_R", "ff"): "5e14",
}

EDGES = ("rise", "fall")

# figures of static.sp, per output and state and per state
STATIC_FIGURES = ("level", "supply")
PIN_CHARGE = "pin_charge"


@dataclass
class Context:
    cell: str
    kit: Kit
    corner: Corner
    conventions: Conventions
    root: Path
    workers: int | None
    netlist: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    # a header of models, temperature and parameters in place of our own, as signoff gives its benches
    header: str | None = None

    @property
    def time(self) -> float:
        return self.conventions.time_scale

    @property
    def capacitance(self) -> float:
        return self.conventions.capacitance_scale

    def base_params(self) -> dict:
        return {
            "models": str(self.corner.models),
            "temperature": self.corner.temperature,
            "netlist": self.netlist,
            "vdd": self.corner.vdd,
            "cell": self.cell,
            "ports": self.ports,
            "header": self.header,
            "shunt": CELL_SHUNT_OHMS.get((self.cell, self.corner.name), SHUNT_OHMS),
        }

    def level(self, bit: int) -> float:
        return self.corner.vdd if bit else 0.0

    def full_ramp(self, slew: float) -> float:
        return slew * self.conventions.slew_derate / self.conventions.slew_span

    def run(self, jobs: list[Job], title: str):
        return run_all(jobs, self.root, self.kit.osdi, self.workers, title=f"{self.cell} {self.corner.name} {title}")


def delay_threshold(context: Context, edge: str, pin: str) -> float:
    """Volts at which an input or output pin is timed on this edge."""
    conventions = context.conventions
    percent = {
        ("input", "rise"): conventions.input_threshold_rise,
        ("input", "fall"): conventions.input_threshold_fall,
        ("output", "rise"): conventions.output_threshold_rise,
        ("output", "fall"): conventions.output_threshold_fall,
    }[(pin, edge)]
    return percent / 100 * context.corner.vdd


def slew_levels(context: Context, edge: str) -> tuple[float, float]:
    """Volts of the slew threshold crossed first and of the one crossed last on this edge."""
    vdd, conventions = context.corner.vdd, context.conventions
    low, high = conventions.slew_lower_rise / 100 * vdd, conventions.slew_upper_rise / 100 * vdd
    return (low, high) if edge == "rise" else (high, low)


def ramp_points(context: Context, full: float, start: float, end: float) -> list[tuple[float, float]]:
    """Corners of the input source from the start of the ramp, in seconds and volts.

    The ramp is cut into RAMP_PIECES straight pieces. ngspice lands a step on every corner of a
    source, so the ramp gets that many steps however large the window's step is.
    """
    times = np.linspace(RAMP_START, RAMP_START + full, RAMP_PIECES + 1) * context.time
    levels = np.linspace(start, end, RAMP_PIECES + 1)
    return [(float(f"{time:.9g}"), round(float(level), 9)) for time, level in zip(times, levels)]


def open_cell(cell: str, corner_name: str, root: Path, workers: int | None = None, kit: Kit | None = None) -> Context:
    kit = kit or Kit()
    corner = kit.corner(corner_name, cell)
    conventions = kit.conventions(cell, corner_name)
    if unit_scale(conventions.voltage_unit, "V") != 1.0:
        raise KitError(f"{cell}: voltage unit {conventions.voltage_unit} is not 1V")
    netlist = kit.prepare_netlist(cell)
    ports = subcircuit_ports(netlist, cell)
    group = kit.cell_group(cell, corner_name)
    directions = {str(pin.args[0]).strip('"'): str(pin.get("direction")) for pin in group.get_groups("pin")}
    signal_ports = [p for p in ports if p.upper() not in SUPPLY_PINS]
    if sorted(signal_ports) != sorted(directions):
        raise KitError(f"{cell}: netlist ports {signal_ports} differ from Liberty pins {sorted(directions)}")
    inputs = [p for p in signal_ports if directions[p] == "input"]
    outputs = [p for p in signal_ports if directions[p] == "output"]
    return Context(cell, kit, corner, conventions, Path(root), workers, netlist, ports, inputs, outputs)


def static_states(context: Context) -> tuple[dict, dict]:
    """Truth table per output and supply power per input state, from one DC run."""
    vectors = logic.vectors(context.inputs)
    states = [{"index": k, **{p: context.level(v[p]) for p in context.inputs}} for k, v in enumerate(vectors)]
    level, supply = STATIC_FIGURES
    figures = [f"{level}_{o}_{k}" for k in range(len(vectors)) for o in range(len(context.outputs))]
    figures += [f"{supply}_{k}" for k in range(len(vectors))]
    params = {
        **context.base_params(),
        "inputs": context.inputs,
        "outputs": context.outputs,
        "states": states,
        "names": spelled(STATIC_FIGURES),
    }
    job = Job("static.sp", params, tuple(figures), label=f"{context.cell}-static", windowed=False)
    (result,) = context.run([job], "truth table")
    table = {
        output: [(v, logic.logic_level(result[f"{level}_{o}_{k}"], context.corner.vdd)) for k, v in enumerate(vectors)]
        for o, output in enumerate(context.outputs)
    }
    power = {_state_key(v): result[f"{supply}_{k}"] * context.corner.vdd for k, v in enumerate(vectors)}
    return table, power


def _state_key(vector: dict[str, int]) -> tuple:
    return tuple(sorted(vector.items()))


class Transition(NamedTuple):
    """One simulated transition: delay and slew in Liberty time units, charge in coulombs, window in seconds."""

    delay: float
    slew: float
    charge: float
    window: float


# transition.sp prints these for each load, the output's first and last level after the others
TRANSITION_FIGURES = (*Transition._fields, "start", "end")


def window_step(stop: float, transition: float, fastest: float, unit: float) -> float:
    """Print step of a transition run in seconds, which also caps ngspice's own step.

    A step rule is given the stop time, the kit's output transition at the point and at the
    same input slew and the smallest load of its grid, all in Liberty time units, and the size
    of that unit. reports/liberty.md gives the study that kept this rule.
    """
    return stop * unit / STEPS_PER_WINDOW


class TransitionStore:
    """Simulated delay, slew and supply charge per arc, input edge, input slew and load."""

    def __init__(self, context: Context, arcs: list[logic.Arc], step_rule=window_step):
        self.context = context
        self.arcs = arcs
        self.step_rule = step_rule
        self.values: dict[tuple, Transition] = {}
        self.kit_tables = context.kit.tables(context.cell, context.corner.name)

    def estimate(self, arc: logic.Arc, output_edge: str, slew: float, load: float) -> tuple[float, float]:
        delay_tables = self.kit_tables.get((arc.output, arc.related, f"cell_{output_edge}"))
        slew_tables = self.kit_tables.get((arc.output, arc.related, f"{output_edge}_transition"))
        if not delay_tables or not slew_tables:
            raise KitError(f"{self.context.cell}: the kit has no {output_edge} table for {arc.related} to {arc.output}")
        delay = max(interpolate(*t, slew, load) for t in delay_tables)
        transition = max(interpolate(*t, slew, load) for t in slew_tables)
        return delay, transition

    def _smallest_load(self, arc: logic.Arc, output_edge: str) -> float:
        tables = self.kit_tables.get((arc.output, arc.related, f"{output_edge}_transition")) or []
        if not tables:
            raise KitError(f"{self.context.cell}: the kit has no {output_edge} table for {arc.related} to {arc.output}")
        return min(float(index_2[0]) for _, index_2, _ in tables)

    def job(self, arc: logic.Arc, input_edge: str, slew: float, loads: list[float]) -> Job:
        context = self.context
        vdd = context.corner.vdd
        output_edge = arc.output_edge(input_edge)
        full = context.full_ramp(slew)
        points = []
        _, fastest = self.estimate(arc, output_edge, slew, self._smallest_load(arc, output_edge))
        for load in loads:
            delay, transition = self.estimate(arc, output_edge, slew, load)
            stop = stop_time(full, delay, transition)
            points.append(
                {
                    "label": f"{load:g}",
                    "load": load * context.capacitance,
                    "stop": stop * context.time,
                    "step": self.step_rule(stop, transition, fastest, context.time),
                }
            )
        start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        first_level, last_level = slew_levels(context, output_edge)
        names = spelled(TRANSITION_FIGURES)
        params = {
            **context.base_params(),
            "related": arc.related,
            "output": arc.output,
            "input_edge": input_edge,
            "output_edge": output_edge,
            "side_label": arc.side_label,
            "slew_label": f"{slew:g}",
            "side": {pin: context.level(bit) for pin, bit in arc.side},
            "ramp": ramp_points(context, full, start, end),
            "input_threshold": delay_threshold(context, input_edge, "input"),
            "output_threshold": delay_threshold(context, output_edge, "output"),
            "first_level": first_level,
            "last_level": last_level,
            "points": points,
            "names": names,
        }
        figures = tuple(f"{names[name]}_{k}" for k in range(len(loads)) for name in TRANSITION_FIGURES)
        label = f"{context.cell}-{arc.related}-{arc.output}-{input_edge}"
        return Job("transition.sp", params, figures, label=label)

    def fill(self, slews: list[float], loads: list[float], title: str) -> None:
        """Simulate every (slew, load) pair of the two lists not simulated yet, for every arc and edge."""
        self.fill_points(list(itertools.product(EDGES, slews, loads)), title)

    def fill_points(self, points: list[tuple[str, float, float]], title: str) -> None:
        """Simulate every (input edge, slew, load) not simulated yet, for every arc, one job per arc, edge and slew."""
        missing: dict[tuple, list[float]] = {}
        for arc, (input_edge, slew, load) in itertools.product(self.arcs, points):
            loads = missing.setdefault((arc, input_edge, slew), [])
            if (arc, input_edge, slew, load) not in self.values and load not in loads:
                loads.append(load)
        keys = [(arc, input_edge, slew, loads) for (arc, input_edge, slew), loads in missing.items() if loads]
        jobs = [self.job(arc, input_edge, slew, loads) for arc, input_edge, slew, loads in keys]
        if not jobs:
            return
        results = self.context.run(jobs, title)
        vdd = self.context.corner.vdd
        names = spelled(TRANSITION_FIGURES)
        for (arc, input_edge, slew, wanted), figures in zip(keys, results):
            output_edge = arc.output_edge(input_edge)
            for k, load in enumerate(wanted):
                point = {name: figures[f"{names[name]}_{k}"] for name in TRANSITION_FIGURES}
                levels = (point["start"], point["end"])
                expected = (0, 1) if output_edge == "rise" else (1, 0)
                try:
                    found = tuple(logic.logic_level(v, vdd) for v in levels)
                except logic.LogicError as error:
                    found = (error,)
                if found != expected:
                    raise logic.LogicError(
                        f"{self.context.cell} {arc.related}->{arc.output} {arc.side_label} input {input_edge}, "
                        f"slew {slew:g}, load {load:g}: output goes from {levels[0]:.4g} V to {levels[1]:.4g} V"
                    )
                self.values[(arc, input_edge, slew, load)] = Transition(
                    delay=point["delay"] / self.context.time,
                    slew=point["slew"] / self.context.time,
                    charge=point["charge"],
                    window=point["window"],
                )

    def table(self, arc, input_edge, slews, loads, figure: str) -> np.ndarray:
        return np.array([[getattr(self.values[(arc, input_edge, s, c)], figure) for c in loads] for s in slews])


def written_groups(store: TransitionStore, slews: list[float], loads: list[float]) -> list[tuple[str, dict]]:
    """Delay and slew tables of every timing group the library will hold, on the given index."""

    def tables(arc: logic.Arc, input_edge: str) -> dict[str, np.ndarray]:
        output_edge = arc.output_edge(input_edge)
        return {
            f"cell_{output_edge}": store.table(arc, input_edge, slews, loads, "delay"),
            f"{output_edge}_transition": store.table(arc, input_edge, slews, loads, "slew"),
        }

    outputs = list(dict.fromkeys(arc.output for arc in store.arcs))
    inputs = list(dict.fromkeys(arc.related for arc in store.arcs))
    groups = timing_arcs(store.arcs, outputs, inputs, tables)
    return [(group_name(group), group["tables"]) for group in groups]


def group_name(group: dict) -> str:
    condition = f" when {group['when']}" if group.get("when") else ""
    return f"{group['related']}->{group['output']}{condition}"


def refine(store: TransitionStore, slews: list[float], loads: list[float]) -> tuple[list, list, dict]:
    """Grow the grid until bilinear interpolation meets REFINE_SHARE of the bound at every cell midpoint.

    The tables judged are those the library will hold, so an unconditional group is judged on
    the slowest side state at each point, crease included. Both the row and the column through
    a failing midpoint are added, for at most REFINE_ROUNDS rounds and MAX_INDEX_POINTS points
    per index.
    """
    rounds = 0
    while True:
        store.fill(slews, loads, f"grid {len(slews)}x{len(loads)}")
        middle_slews, middle_loads = midpoints(slews), midpoints(loads)
        store.fill(middle_slews, middle_loads, "midpoints")
        add_slews, add_loads = set(), set()
        groups = {}
        grid_groups = written_groups(store, slews, loads)
        middle_groups = written_groups(store, middle_slews, middle_loads)
        for (name, grid), (_, middle) in zip(grid_groups, middle_groups):
            misses = list(midpoint_misses(grid, middle, slews, loads, middle_slews, middle_loads))
            for miss in misses:
                if miss["ratio"] > REFINE_SHARE:
                    add_slews.add(miss["slew"])
                    add_loads.add(miss["load"])
            groups[name] = worst_miss(misses)
        worst = worst_miss({"group": name, **miss} for name, miss in groups.items())
        worst["groups"] = groups
        if not add_slews or rounds == REFINE_ROUNDS:
            worst["rounds"] = rounds
            return slews, loads, worst
        grown_slews = merge_index(slews, add_slews)
        grown_loads = merge_index(loads, add_loads)
        if len(grown_slews) > MAX_INDEX_POINTS:
            grown_slews = slews
        if len(grown_loads) > MAX_INDEX_POINTS:
            grown_loads = loads
        if (grown_slews, grown_loads) == (slews, loads):
            worst["rounds"] = rounds
            return slews, loads, worst
        slews, loads = grown_slews, grown_loads
        rounds += 1


def pin_params(context: Context, pin: str, side, load: float) -> dict:
    """Deck parameters of a run that drives one input with its side inputs held and every output loaded."""
    return {
        **context.base_params(),
        "pin": pin,
        "side_label": logic.side_label(side),
        "side": {name: context.level(bit) for name, bit in side},
        "outputs": context.outputs,
        "load": load * context.capacitance,
    }


def pin_capacitance(context: Context, arcs: list[logic.Arc], slew: float, load: float) -> dict:
    """Charge over swing of a ramp into each input, rise and fall, the largest over its sensitising side states."""
    jobs, keys = [], []
    vdd = context.corner.vdd
    full = context.full_ramp(slew)
    kit_tables = context.kit.tables(context.cell, context.corner.name)
    longest = max(
        interpolate(*entry, slew, load) for entries in kit_tables.values() for entry in entries
    )
    stop = stop_time(full, longest, longest)
    for pin in context.inputs:
        sides = sorted({arc.side for arc in arcs if arc.related == pin}) or [()]
        for side, edge in itertools.product(sides, EDGES):
            start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
            params = {
                **pin_params(context, pin, side, load),
                "input_edge": edge,
                "ramp": ramp_points(context, full, start, end),
                "stop": stop * context.time,
                "step": stop * context.time / STEPS_PER_WINDOW,
                "names": spelled((PIN_CHARGE,)),
            }
            jobs.append(Job("pin_charge.sp", params, (PIN_CHARGE,), label=f"{context.cell}-{pin}-charge-{edge}"))
            keys.append((pin, edge))
    results = context.run(jobs, "pin capacitance")
    capacitance: dict[str, dict[str, float]] = {pin: {} for pin in context.inputs}
    for (pin, edge), figures in zip(keys, results):
        sign = 1.0 if edge == "rise" else -1.0
        value = sign * figures[PIN_CHARGE] / vdd / context.capacitance
        capacitance[pin][edge] = max(capacitance[pin].get(edge, float("-inf")), value)
    for pin, values in capacitance.items():
        if min(values.values()) <= 0:
            raise KitError(f"{context.cell}: pin {pin} takes no charge ({values})")
    return capacitance


def internal_energy(charge, window, crossing, before, after, load, vdd, output_edge):
    """Energy drawn from VDD less leakage, and less the load's C VDD^2 when the output rises, in joules.

    Leakage is that of the starting state up to the input crossing and of the final state after it.
    """
    energy = vdd * charge - before * crossing - after * (window - crossing)
    if output_edge == "rise":
        energy = energy - load * vdd**2
    return energy


def slowest(tables: list[np.ndarray]) -> np.ndarray:
    """Element-wise largest of several side states' tables."""
    return np.max(np.stack(tables), axis=0)


def timing_arcs(arcs: list[logic.Arc], outputs: list[str], inputs: list[str], arc_tables) -> list[dict]:
    """Timing groups per output and related pin, with tables from arc_tables(arc, input_edge).

    The unconditional group takes the slowest side state at each grid point. A non-unate pair
    also gets one group per sensitising side state, with that state as its `when` and `sdf_cond`.
    """
    timing = []
    for output, related in itertools.product(outputs, inputs):
        chosen = [arc for arc in arcs if arc.output == output and arc.related == related]
        if not chosen:
            continue
        per_arc = {arc: {} for arc in chosen}
        for arc, input_edge in itertools.product(chosen, EDGES):
            per_arc[arc].update(arc_tables(arc, input_edge))
        kinds = sorted({kind for tables in per_arc.values() for kind in tables})
        sense = logic.timing_sense([arc.sense for arc in chosen])
        timing.append(
            {
                "output": output,
                "related": related,
                "sense": sense,
                "side_states": [arc.side_label for arc in chosen],
                "tables": {
                    kind: slowest([t[kind] for t in per_arc.values() if kind in t]).tolist() for kind in kinds
                },
            }
        )
        if sense != "non_unate":
            continue
        for arc in chosen:
            timing.append(
                {
                    "output": output,
                    "related": related,
                    "sense": arc.sense,
                    "when": arc.when,
                    "sdf_cond": logic.sdf_condition(arc.side),
                    "side_states": [arc.side_label],
                    "tables": {kind: np.asarray(table).tolist() for kind, table in sorted(per_arc[arc].items())},
                }
            )
    return timing


def midpoint_misses(tables: dict, middle: dict, slews, loads, middle_slews, middle_loads):
    """Each simulated midpoint of a group, with the share of the bound by which its grid tables miss it."""
    for kind, simulated in sorted(middle.items()):
        for i, s in enumerate(middle_slews):
            for j, c in enumerate(middle_loads):
                estimate = interpolate(slews, loads, tables[kind], s, c)
                value = float(simulated[i][j])
                ratio = abs(estimate - value) / allowed_error(value, BOUND_PERCENT, BOUND_PS)
                yield {"ratio": ratio, "table": kind, "slew": s, "load": c, "simulated": value, "interpolated": estimate}


def worst_miss(misses) -> dict:
    return max(misses, key=lambda miss: miss["ratio"], default={"ratio": 0.0})


def characterise(cell: str, corner_name: str, root: Path, workers: int | None = None, kit: Kit | None = None) -> dict:
    context = open_cell(cell, corner_name, root, workers, kit)
    kit = context.kit
    vdd = context.corner.vdd
    energy_unit = context.capacitance  # Liberty energy is capacitance unit times voltage unit squared

    table, power = static_states(context)
    functions = kit.function(cell, corner_name)
    for output in context.outputs:
        logic.check_function(table[output], functions[output], output)
    arcs = logic.arcs(table, context.inputs)
    if not arcs:
        raise logic.LogicError(f"{cell}: no input moves an output")

    slews, loads = kit.grid(cell, corner_name)
    store = TransitionStore(context, arcs)
    slews, loads, between = refine(store, slews, loads)
    capacitance = pin_capacitance(context, arcs, slews[len(slews) // 2], loads[0])

    power_unit = unit_scale(context.conventions.leakage_power_unit, "W")
    leakage = [
        {"when": logic.when(state), "value": watts / power_unit}
        for state, watts in sorted(power.items(), key=lambda item: [b for _, b in item[0]])
    ]

    def arc_tables(arc: logic.Arc, input_edge: str) -> dict[str, np.ndarray]:
        output_edge = arc.output_edge(input_edge)
        side = dict(arc.side)
        before = power[_state_key({**side, arc.related: 0 if input_edge == "rise" else 1})]
        after = power[_state_key({**side, arc.related: 1 if input_edge == "rise" else 0})]
        crossing = (RAMP_START + np.array([context.full_ramp(s) for s in slews])[:, None] / 2) * context.time
        load = np.array(loads)[None, :] * context.capacitance
        charge = store.table(arc, input_edge, slews, loads, "charge")
        window = store.table(arc, input_edge, slews, loads, "window")
        energy = internal_energy(charge, window, crossing, before, after, load, vdd, output_edge)
        return {
            f"cell_{output_edge}": store.table(arc, input_edge, slews, loads, "delay"),
            f"{output_edge}_transition": store.table(arc, input_edge, slews, loads, "slew"),
            f"{output_edge}_power": energy / energy_unit,
        }

    timing = timing_arcs(arcs, context.outputs, context.inputs, arc_tables)

    # groups that still miss a midpoint after refinement
    misses = between.pop("groups")
    kept, left_out = [], []
    for group in timing:
        miss = misses[group_name(group)]
        if miss["ratio"] > 1.0:
            left_out.append({"group": group_name(group), **miss})
        else:
            kept.append(group)

    return {
        "cell": cell,
        "corner": corner_name,
        "vdd": vdd,
        "temperature": context.corner.temperature,
        "area": kit.area(cell),
        "inputs": context.inputs,
        "outputs": context.outputs,
        "functions": {output: functions[output] for output in context.outputs},
        "index_1": slews,
        "index_2": loads,
        "capacitance": capacitance,
        "leakage": leakage,
        "cell_leakage": float(np.mean([entry["value"] for entry in leakage])),
        "timing": kept,
        "left_out": left_out,
        "between_points": between,
        "kit_liberty": kit.liberty_path(cell, corner_name).name,
    }
