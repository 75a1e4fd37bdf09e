"""Reading the driver models back from build/drivers/CORNER/CELL.json, as chains of stages."""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .alpha_power import AlphaPower, LawError, StageLaw
from .chain import Chain, ChainError, Stage
from .table import CurrentTable, TableError

# The current forms of a chain. The last takes each tie between two nets as measured with the
# later net ramped, in both directions, as the first landing's C_m was; it is reported as tried.
FORMS = ("table", "printed", "smooth", "table_symmetric")
EDGES = ("rise", "fall")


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
    if (
        not isinstance(found, dict)
        or found.get("cell") != cell
        or found.get("corner") != corner
        or not isinstance(found.get("arcs"), list)
        or not isinstance(found.get("tables"), list)
    ):
        raise ModelError(f"{path} does not hold the driver models of {cell} at {corner}")
    return found


def find_arc(found: dict, related: str, output: str, side: dict[str, int]) -> dict:
    for arc in found["arcs"]:
        if arc["related"] == related and arc["output"] == output and arc["side"] == side:
            return arc
    shown = " ".join(f"{pin}={level}" for pin, level in side.items()) or "no side inputs"
    raise ModelError(f"{found['cell']} at {found['corner']} has no modelled arc {related}->{output} with {shown}")


def stage_current(record: dict, form: str, vdd: float):
    """A stage's current: its table, or its fitted law in the printed or smooth form."""
    if form.startswith("table"):
        return CurrentTable.from_dict(record["current"])
    law = record["laws"][form]
    return StageLaw(AlphaPower.from_dict(law["nmos"]["model"]), AlphaPower.from_dict(law["pmos"]["model"]), vdd)


def capacitances(matrix, symmetric: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """K and c_in of the chain's own nets from the matrix over the pin and the nets.

    With symmetric ties, each pair of nets takes the tie measured with the later net ramped both ways.
    """
    matrix = np.array(matrix, dtype=float)
    if symmetric:
        upper = np.triu(matrix, 1)
        matrix = upper + upper.T + np.diag(np.diag(matrix))
    return matrix[1:, 1:], -matrix[1:, 0]


def chain(found: dict, arc: dict, input_edge: str, form: str = "table") -> Chain:
    """One arc's chain for one input edge, its stage currents in one form."""
    if form not in FORMS or input_edge not in EDGES:
        raise ModelError(f"no chain of form {form!r} for input edge {input_edge!r}; forms are {', '.join(FORMS)}")
    name = f"{found.get('cell')} at {found.get('corner')}: arc {arc.get('related')}->{arc.get('output')}"
    try:
        vdd = float(found["vdd"])
        matrix, coupling = capacitances(arc["capacitance"]["matrix"], symmetric=form == "table_symmetric")
        stages, box = [], None
        for index, entry in enumerate(arc["chain"]):
            record = found["tables"][entry["tables"][input_edge]]
            stages.append(Stage(stage_current(record, form, vdd), index - 1))
            output = record["current"]["output"]
            box = (float(output[0]), float(output[-1]))
        return Chain(tuple(stages), tuple(entry["net"] for entry in arc["chain"]), matrix, coupling, box)
    except (KeyError, IndexError, TypeError, ValueError, LawError, TableError, ChainError) as error:
        raise ModelError(f"{name} is incomplete ({type(error).__name__}: {error})") from error
