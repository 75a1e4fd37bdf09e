"""Which arcs' driver models are written, and the points that gate the written ones.

An arc's current-source chain is written at a corner when every one of its 18 lumped-load
points (first, middle and last slew and load of the kit grid, both edges) is within the bound.
Those points chose the arc, so the gate uses eight others that neither the fit nor the choice
saw: geometric means between the grid's first and middle and its middle and last entries.
"""

from __future__ import annotations

import math

from . import DriverError

WRITTEN_FORM = "table"
WRITTEN = "written"
LEFT_OUT = "left out"
FIGURES = ("delay", "transition")


def point_share(point: dict) -> float:
    return max(point[f"{figure}_share"] for figure in FIGURES)


def worst_point(points: list[dict]) -> dict:
    """The point and figure with the largest share of the bound; the first of equal shares."""
    if not points:
        raise DriverError("no lumped-load point to judge")
    worst, figure, share = None, None, -1.0
    for point in points:
        for name in FIGURES:
            value = point[f"{name}_share"]
            if not math.isfinite(value):
                raise DriverError(f"a {name} share of {value} at {point['input_edge']} input, slew {point['slew']:g}")
            if value > share:
                worst, figure, share = point, name, value
    return {
        "share": share,
        "figure": figure,
        "input_edge": worst["input_edge"],
        "output_edge": worst["output_edge"],
        "slew": worst["slew"],
        "load": worst["load"],
        "model": worst[figure],
        "reference": worst[f"{figure}_reference"],
        "within": sum(point_share(point) <= 1.0 for point in points),
        "points": len(points),
    }


def choose(points: list[dict]) -> dict:
    """Written when every point is within the bound, else left out with its worst point."""
    worst = worst_point(points)
    return {"status": WRITTEN if worst["share"] <= 1.0 else LEFT_OUT, "worst": worst}


def reviewed(choice: list[dict], review: list[dict]) -> dict:
    """An arc that the choice points write, judged again with its review points among them."""
    return {"review": {"points": review, "worst": worst_point(review)}, **choose(choice + review)}


def _means(values: list[float]) -> list[float]:
    if len(values) < 3:
        raise DriverError(f"an index of {len(values)} entries has no middle between its first and last")
    first, middle, last = values[0], values[len(values) // 2], values[-1]
    return [math.sqrt(first * middle), math.sqrt(middle * last)]


def gate_grid(slews: list[float], loads: list[float]) -> tuple[list[float], list[float]]:
    """Slews and loads of the gate points, between the choice's first, middle and last."""
    return _means(slews), _means(loads)


def side_text(side: dict[str, int]) -> str:
    return ",".join(f"{pin}={level}" for pin, level in side.items())


def arc_name(arc: dict) -> str:
    side = side_text(arc["side"])
    return f"{arc['related']}->{arc['output']}" + (f"/{side}" if side else "")


def pending_key(cell: str, corner: str, arc: dict) -> str:
    """The signoff/pending key of a left-out arc; signoff leaves drivers: keys to the project."""
    return f"drivers:{cell}/{corner}/{arc_name(arc)}"


def law_key(cell: str, corner: str) -> str:
    return f"drivers:law/{cell}/{corner}"


def describe(worst: dict, units: dict | None = None) -> str:
    time = "ps" if units is None else units["time"].removeprefix("1")
    capacitance = "fF" if units is None else units["capacitance"].removeprefix("1").replace("ff", "fF")
    figure = "slew" if worst["figure"] == "transition" else worst["figure"]
    return (
        f"{figure} {worst['model']:.2f} {time} against {worst['reference']:.2f} {time}, {worst['input_edge']} input "
        f"at {worst['slew']:g} {time} into {worst['load']:g} {capacitance}"
    )


def unlisted(cell: str, corner: str, arcs: list[dict], model: dict | None, pending_keys: set[str]) -> list[dict]:
    """The cell's arcs that the model file does not write and signoff/pending does not name.

    arcs are the cell's own arcs, from its truth table, as dictionaries of related, output and
    side; an arc missing from the model file counts as not written.
    """
    written = {
        (arc["related"], arc["output"], tuple(sorted(arc["side"].items())))
        for arc in (model or {}).get("arcs", [])
        if arc.get("status") == WRITTEN
    }
    return [
        arc
        for arc in arcs
        if (arc["related"], arc["output"], tuple(sorted(arc["side"].items()))) not in written
        and pending_key(cell, corner, arc) not in pending_keys
    ]


def worst_arc(results: list[tuple[dict, list[dict]]]) -> tuple[dict, dict]:
    """The arc whose gate points hold the largest share, with that point; the first of equal shares."""
    if not results:
        raise DriverError("no written arc, so the gate has nothing to judge")
    judged = [(arc, worst_point(points)) for arc, points in results]
    return max(judged, key=lambda item: item[1]["share"])
