"""Time-step rules of the transition decks, held to a run at stop/4000 with their cost.

The sample is the first arc of each output of every library cell, at the smallest and largest
input slew and load of the kit's grid, both input edges, at every corner. A rule gives the
print step, which caps ngspice's own step, from the stop time, the kit's output transition at the
point and the kit's output transition at the smallest load.
"""

from __future__ import annotations

import re
import tempfile
from pathlib import Path

from ..kit import CORNERS, Kit
from ..provenance import commit, core_seconds
from . import cell, logic
from .tables import allowed_error

# the Makefile's cell list, one line of names that `make run` characterises
_CELLS_LINE = re.compile(r"^CELLS\s*:=(.*)$", re.M)

# the agreement asked of a rule against stop/4000
STUDY_PERCENT = 0.1
STUDY_PS = 0.05


def make_cells(makefile: Path) -> list[str]:
    """The library's cells as the Makefile's CELLS line lists them."""
    lines = _CELLS_LINE.findall(makefile.read_text())
    if len(lines) != 1:
        raise ValueError(f"{makefile} has {len(lines)} CELLS lines, not one")
    cells = lines[0].split()
    if not cells or not all(re.fullmatch(r"\w+", name) for name in cells):
        raise ValueError(f"{makefile}: the CELLS line is not a list of cell names: {lines[0].strip()!r}")
    return cells


def window_rule(steps: int):
    def rule(stop: float, transition: float, fastest: float, unit: float) -> float:
        return stop * unit / steps

    rule.__name__ = f"stop/{steps}"
    return rule


def transition_rule(steps: int):
    def rule(stop: float, transition: float, fastest: float, unit: float) -> float:
        return transition * unit / steps

    rule.__name__ = f"transition/{steps}"
    return rule


def fastest_rule(steps: int):
    def rule(stop: float, transition: float, fastest: float, unit: float) -> float:
        return fastest * unit / steps

    rule.__name__ = f"fastest/{steps}"
    return rule


def floored_rule(steps: int, window_steps: int = 1000):
    def rule(stop: float, transition: float, fastest: float, unit: float) -> float:
        return max(stop / window_steps, fastest / steps) * unit

    rule.__name__ = f"max(stop/{window_steps}, fastest/{steps})"
    return rule


def mixed_rule(steps: int):
    def rule(stop: float, transition: float, fastest: float, unit: float) -> float:
        return max(fastest / steps, transition / (5 * steps)) * unit

    rule.__name__ = f"max(fastest/{steps}, transition/{5 * steps})"
    return rule


FAMILIES = {"transition": transition_rule, "fastest": fastest_rule, "floored": floored_rule, "mixed": mixed_rule}


def sample(kit: Kit, build: Path, cells, corners, workers: int | None):
    """Contexts and arcs of the sample, with the grid's extreme slews and loads."""
    for corner in corners:
        for name in cells:
            context = cell.open_cell(name, corner, build, workers=workers, kit=kit)
            table, _ = cell.static_states(context)
            arcs = logic.arcs(table, context.inputs)
            chosen = [next(arc for arc in arcs if arc.output == output) for output in context.outputs]
            slews, loads = kit.grid(name, corner)
            yield context, chosen, [slews[0], slews[-1]], [loads[0], loads[-1]]


def measure(rules, kit: Kit, scratch: Path, cells, corners, workers: int | None) -> tuple[dict, dict, int]:
    """Delay and slew of every sample point under each rule, and the core seconds each rule took.

    The rules take turns on each cell and corner, so that a change in the machine's load falls
    on all of them alike.
    """
    figures = {rule.__name__: {} for rule in rules}
    seconds = {rule.__name__: 0.0 for rule in rules}
    points = 0
    for context, arcs, slews, loads in sample(kit, scratch, cells, corners, workers):
        for rule in rules:
            folder = scratch / re.sub(r"\W+", "_", rule.__name__)
            context.root = folder
            store = cell.TransitionStore(context, arcs, step_rule=rule)
            started = core_seconds()
            store.fill(slews, loads, rule.__name__)
            seconds[rule.__name__] += core_seconds() - started
            for (arc, edge, slew, load), value in store.values.items():
                key = f"{context.cell}/{context.corner.name}/{arc.related}->{arc.output}/{edge}/{slew:g}/{load:g}"
                figures[rule.__name__][key] = {"delay": value.delay, "slew": value.slew}
        points += len(store.values)
    return figures, seconds, points


def compare(figures: dict, reference: dict) -> dict:
    """The largest error of any delay or slew over its allowance, with where it lies, and the
    number of figures over their allowance."""
    worst = {"share": -1.0}
    over = 0
    for key, value in reference.items():
        for quantity in ("delay", "slew"):
            error = figures[key][quantity] - value[quantity]
            share = abs(error) / allowed_error(value[quantity], STUDY_PERCENT, STUDY_PS)
            over += share > 1.0
            if share > worst["share"]:
                worst = {"share": share, "point": key, "quantity": quantity, "error_ps": error}
    return {**worst, "over": over}


def study(candidates: list[str], cells, corners, root: Path, workers: int | None = None) -> dict:
    """Every rule, stop/1000 and the stop/4000 reference on the sample, each in a scratch folder
    of its own so that no figure or time is a cache read."""
    kit = Kit()
    reference_rule = window_rule(4000)
    rules = [reference_rule, window_rule(1000)]
    for candidate in candidates:
        family, _, steps = candidate.partition("/")
        if family not in FAMILIES or not steps.isdigit():
            raise ValueError(f"unknown rule {candidate!r}; families are {', '.join(FAMILIES)}")
        rules.append(FAMILIES[family](int(steps)))
    with tempfile.TemporaryDirectory(dir=root) as scratch:
        figures, seconds, points = measure(rules, kit, Path(scratch), cells, corners, workers)
    reference = figures[reference_rule.__name__]
    results = [
        {
            "rule": rule.__name__,
            "core_seconds_per_point": seconds[rule.__name__] / points,
            **compare(figures[rule.__name__], reference),
        }
        for rule in rules[1:]
    ]
    return {
        "commit": commit(Path(__file__).resolve().parents[2]),
        "cells": list(cells),
        "corners": list(corners),
        "reference": reference_rule.__name__,
        "reference_core_seconds_per_point": seconds[reference_rule.__name__] / points,
        "points": points,
        "bound": {"percent": STUDY_PERCENT, "ps": STUDY_PS},
        "rules": results,
    }
