"""Review points: lumped-load points where a review found a written driver arc outside the bound.

The 18 choice points and the eight gate points sit on fixed fractions of the kit grid, so an arc
can pass both and still miss between them. A point that a review finds is added to a committed
list and stays there. `make drivers` runs it on every arc of its cell and corner that the choice
points write, and leaves out an arc that misses it. The gate benches run it beside the gate points.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import DriverError

REVIEW_POINTS = Path("tests/cases/drivers/review_points.yaml")
KEYS = ("cell", "corner", "input_edge", "slew", "load", "found_on")
EDGES = ("rise", "fall")


class ReviewError(DriverError):
    pass


@dataclass(frozen=True)
class ReviewPoint:
    """One point, its slew and load in the kit's Liberty units, and the arc the review found missing there."""

    cell: str
    corner: str
    input_edge: str
    slew: float
    load: float
    found_on: str

    @property
    def point(self) -> tuple[str, float, float]:
        return self.input_edge, self.slew, self.load


def _number(entry: dict, key: str, where: str) -> float:
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ReviewError(f"{where}: {key} = {value!r} is not a positive number")
    return float(value)


def _text(entry: dict, key: str, where: str) -> str:
    value = entry[key]
    if not isinstance(value, str) or not value.strip():
        raise ReviewError(f"{where}: {key} = {value!r} is not a name")
    return value


def read_points(path: Path = REVIEW_POINTS) -> list[ReviewPoint]:
    """Every review point of the list; a missing file or a garbled entry raises."""
    path = Path(path)
    try:
        found = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise ReviewError(f"the review points {path} cannot be read ({type(error).__name__}: {error})") from error
    if not isinstance(found, dict) or not isinstance(found.get("points"), list):
        raise ReviewError(f"{path} holds no list of review points under 'points'")

    points = []
    for index, entry in enumerate(found["points"]):
        where = f"{path} point {index + 1}"
        if not isinstance(entry, dict) or sorted(entry) != sorted(KEYS):
            shown = sorted(entry) if isinstance(entry, dict) else entry
            raise ReviewError(f"{where}: needs exactly the keys {', '.join(KEYS)}, has {shown!r}")
        edge = _text(entry, "input_edge", where)
        if edge not in EDGES:
            raise ReviewError(f"{where}: input_edge = {edge!r} is neither rise nor fall")
        points.append(
            ReviewPoint(
                _text(entry, "cell", where), _text(entry, "corner", where), edge,
                _number(entry, "slew", where), _number(entry, "load", where), _text(entry, "found_on", where),
            )
        )
    if len(set(points)) != len(points):
        raise ReviewError(f"{path} lists a review point twice")
    return points


def points_of(points: list[ReviewPoint], cell: str, corner: str) -> list[tuple[str, float, float]]:
    """(input edge, slew, load) of the points of one cell and corner, in the list's order."""
    return [point.point for point in points if point.cell == cell and point.corner == corner]
