"""Reading the committed driver models, drivers/CORNER.json, back as chains of stages."""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .alpha_power import AlphaPower, LawError, StageLaw
from .chain import Chain, ChainError, Stage
from .gate import LEFT_OUT, arc_name, describe
from .table import CurrentTable, TableError

# The current forms of a chain. The last takes each tie between two nets as measured with the
# later net ramped, in both directions, as the first landing's C_m was; it is reported as tried.
FORMS = ("table", "printed", "smooth", "table_symmetric")
EDGES = ("rise", "fall")


class ModelError(Exception):
    pass


class LeftOutError(ModelError):
    """An arc that the model file lists as left out; a case that needs it is left out with it."""

    def __init__(self, message: str, arc: dict):
        super().__init__(message)
        self.arc = arc


def read_corner(path: Path, corner: str) -> dict:
    """A committed corner file, drivers/CORNER.json, with its cells by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no driver models for corner {corner}: {path} is missing")
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path} cannot be read ({error})") from error
    if not isinstance(found, dict) or found.get("corner") != corner or not isinstance(found.get("cells"), dict):
        raise ModelError(f"{path} does not hold the driver models of corner {corner}")
    return found


def read_cell(folder: Path, corner: str, cell: str) -> dict:
    """One cell's models from folder/CORNER.json, with the corner's vdd beside them."""
    path = Path(folder) / f"{corner}.json"
    cells = read_corner(path, corner)["cells"]
    if cell not in cells:
        raise ModelError(f"no driver model of {cell} at {corner}: {path} does not list the cell")
    found = cells[cell]
    if (
        not isinstance(found, dict)
        or found.get("cell") != cell
        or found.get("corner") != corner
        or not isinstance(found.get("arcs"), list)
        or not isinstance(found.get("tables"), list)
    ):
        raise ModelError(f"{path} does not hold the driver models of {cell} at {corner}")
    return found


def listed_arc(found: dict, related: str, output: str, side: dict[str, int]) -> dict:
    """The model file's entry of an arc, written or left out; an arc it does not list raises."""
    for arc in found["arcs"]:
        if arc["related"] == related and arc["output"] == output and arc["side"] == side:
            return arc
    shown = " ".join(f"{pin}={level}" for pin, level in side.items()) or "no side inputs"
    raise ModelError(
        f"{found['cell']} at {found['corner']} does not list the arc {related}->{output} with {shown}, "
        "so its trace or its fit failed"
    )


def find_arc(found: dict, related: str, output: str, side: dict[str, int]) -> dict:
    """A written arc; a left-out arc raises with its listed miss."""
    arc = listed_arc(found, related, output, side)
    _refuse_left_out(found, arc)
    return arc


def _refuse_left_out(found: dict, arc: dict) -> None:
    if arc.get("status") == LEFT_OUT:
        raise LeftOutError(
            f"{found.get('cell')} at {found.get('corner')}: the arc {arc_name(arc)} is left out, "
            f"its model misses by {arc['worst']['share']:.2f} of the bound ({describe(arc['worst'])})",
            arc,
        )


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
    _refuse_left_out(found, arc)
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
