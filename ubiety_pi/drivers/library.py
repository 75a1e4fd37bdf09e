"""Reading the fitted driver models back from build/drivers/CORNER/CELL.json."""

from __future__ import annotations

import json
from pathlib import Path

from .alpha_power import AlphaPower, Driver


class ModelError(Exception):
    pass


def read_cell(folder: Path, corner: str, cell: str) -> dict:
    corner_folder = Path(folder) / corner
    if not corner_folder.is_dir():
        raise ModelError(f"no driver models for corner {corner}: {corner_folder} is missing")
    path = corner_folder / f"{cell}.json"
    if not path.is_file():
        raise ModelError(f"no driver model of {cell} at {corner}: {path} is missing")
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path} cannot be read ({error})") from error
    if found.get("cell") != cell or found.get("corner") != corner or not isinstance(found.get("arcs"), list):
        raise ModelError(f"{path} does not hold the driver models of {cell} at {corner}")
    return found


def find_arc(found: dict, related: str, output: str, side: dict[str, int]) -> dict:
    for arc in found["arcs"]:
        if arc["related"] == related and arc["output"] == output and arc["side"] == side:
            return arc
    shown = " ".join(f"{pin}={level}" for pin, level in side.items()) or "no side inputs"
    raise ModelError(f"{found['cell']} at {found['corner']} has no fitted arc {related}->{output} with {shown}")


def driver(found: dict, arc: dict) -> Driver:
    try:
        return Driver(
            nmos=AlphaPower(**arc["nmos"]["model"]),
            pmos=AlphaPower(**arc["pmos"]["model"]),
            vdd=float(found["vdd"]),
            miller=float(arc["capacitance"]["miller"]),
            drain=float(arc["capacitance"]["drain"]),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{found['cell']} at {found['corner']}: arc {arc.get('related')}->{arc.get('output')} is incomplete ({error})") from error
