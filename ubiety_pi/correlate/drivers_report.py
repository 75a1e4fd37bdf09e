"""reports/drivers.md from the run.json and CORNER/CELL.json records that `ubiety-pi drivers` writes.

A cell in run.json without its record, or a record lacking a field that the report prints, stops the report.
A form that the run left out prints as not run.
"""

from __future__ import annotations

import json
import sys
from pathlib import Path

from ..characterise.logic import side_label
from ..characterise.tables import BOUND_PERCENT, BOUND_PS
from ..drivers.gate import FIGURES, LEFT_OUT, WRITTEN, WRITTEN_FORM, describe, point_share
from ..drivers.table import LIMIT_SHARE
from ..provenance import described
from .lines_report import fixed
from .records import OPTIONAL_NUMBER, AnyLength, walk

CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}
NO_SIDE_INPUTS = side_label(())
UNITS = {"time": "1ps", "capacitance": "1ff"}
REGIONS = ("linear", "saturation")
DEVICES = ("nmos", "pmos")
LAWS = ("printed", "smooth")
MODELS = ("first_landing", "printed", "smooth", "table", "table_symmetric")
SUMMARY_MODELS = ("first_landing", "printed", "smooth", "table")
TIE_MODELS = ("table", "table_symmetric")
MODEL_NAMES = {
    "first_landing": "first landing",
    "printed": "printed law",
    "smooth": "smooth law",
    "table": "table",
    "table_symmetric": "symmetric ties",
}
NOT_RUN = "not run"

ERRORS = {region: {"worst_pct": OPTIONAL_NUMBER} for region in REGIONS}
TABLE = {
    "coarse": [int],
    "interpolation_error_pct": float,
    "laws": {law: {device: {"errors": ERRORS} for device in DEVICES} for law in LAWS},
}
STAGE = {"net": str, "gate": str, "held": AnyLength(str)}
POINT = {"input_edge": str, "slew": float, "load": float, "delay_share": float, "transition_share": float}
WORST = {
    "share": float,
    "figure": str,
    "input_edge": str,
    "output_edge": str,
    "slew": float,
    "load": float,
    "model": float,
    "reference": float,
    "within": int,
    "points": int,
}
GATE = {"points": [POINT], "worst": WORST}
ARC = {
    "related": str,
    "output": str,
    "side_label": str,
    "chain": [STAGE],
    "capacitance": {"nets": [str], "matrix": [[float]], "ac": [[OPTIONAL_NUMBER]]},
    "lumped": {},
    "status": str,
    "worst": WORST,
}
CELL = {
    "cell": str,
    "corner": str,
    "units": {"time": str, "capacitance": str},
    "forms": [str],
    "tables": AnyLength(TABLE),
    "arcs": AnyLength(ARC),
    "rejected": AnyLength({"arc": str, "reason": str}),
}
RUN = {"command": str, "commit": str, "forms": [str], "left_out": AnyLength(str), "cells": {}, "wall_seconds": float, "core_seconds": float}


class ReportError(Exception):
    pass


def _read(path: Path) -> dict:
    if not path.exists():
        raise ReportError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} cannot be read ({error})") from error


def load(records: Path) -> tuple[dict, list[dict]]:
    if not records.is_dir():
        raise ReportError(f"{records} is not a folder")
    run = _read(records / "run.json")
    walk(run, RUN, "run.json", ReportError)
    cells = []
    for key in run["cells"]:
        cell, _, corner = key.partition("/")
        record = _read(records / corner / f"{cell}.json")
        if not isinstance(record, dict) or (record.get("cell"), record.get("corner")) != (cell, corner):
            raise ReportError(f"{records / corner / cell}.json does not hold {cell} at {corner}")
        cells.append(record)
    return run, cells


def arc_name(arc: dict) -> str:
    name = f"{arc['related']}->{arc['output']}"
    return name if arc["side_label"] == NO_SIDE_INPUTS else f"{name} {arc['side_label']}"


def rejected_name(arc: dict) -> str:
    """The arc as the first landing's rejections name it."""
    return f"{arc['related']}->{arc['output']} {arc['side_label']}"


def point_text(arc: dict, point: dict) -> str:
    return f"{arc_name(arc)}, {point['input_edge']} input, {point['slew']:g} ps, {point['load']:g} fF"


def worst(values, digits: int) -> str:
    """The value of largest magnitude, or none where a region or a cell has no value at all."""
    values = [value for value in values if value is not None]
    return fixed(max(values, key=abs), digits) if values else "none"


def within(points: list[dict]) -> str:
    return f"{sum(point_share(point) <= 1.0 for point in points)}/{len(points)}"


def ac_difference(arc: dict) -> float:
    """Largest |AC - charge| of the matrix, in percent of the diagonal entry of the net that takes the charge.

    The AC runs do not drive the pin, so its column holds no AC value.
    """
    matrix, ac = arc["capacitance"]["matrix"], arc["capacitance"]["ac"]
    size = len(matrix)
    return max(
        100.0 * abs(ac[row][column] - matrix[row][column]) / matrix[row][row]
        for row in range(size)
        for column in range(size)
        if ac[row][column] is not None
    )


def chain_text(arc: dict) -> str:
    stages = arc["chain"]
    text = " -> ".join([stages[0]["gate"], *(stage["net"] for stage in stages)])
    holds = [f"stage {stage['net']} holds {', '.join(stage['held'])}" for stage in stages if stage["held"]]
    return f"{text} ({' and '.join(holds)})" if holds else text


def span(values: list[int]) -> str:
    if not values:
        return "none"
    return str(min(values)) if min(values) == max(values) else f"{min(values)} to {max(values)}"


def row(cells: list[str]) -> str:
    return "| " + " | ".join(cells) + " |"


def summary_row(record: dict) -> str:
    arcs, forms = record["arcs"], record["forms"]
    written = [arc for arc in arcs if arc["status"] == WRITTEN]
    cells = [record["cell"], record["corner"], str(len(arcs)), str(len(record["rejected"])), f"{len(written)}/{len(arcs)}"]
    for model in SUMMARY_MODELS:
        if model not in forms:
            cells += [NOT_RUN, NOT_RUN]
            continue
        points = [point for arc in arcs for point in arc["lumped"].get(model, [])]
        cells += [worst((point_share(point) for point in points), 2), within(points)]

    # the point that sets the written form's worst
    ranked = [(point_share(point), arc, point) for arc in arcs for point in arc["lumped"][WRITTEN_FORM]]
    set_by = ""
    if ranked:
        _, arc, point = max(ranked, key=lambda entry: entry[0])
        set_by = point_text(arc, point)

    # the gate over the written arcs, the first of equal shares
    gate, gate_set_by = "none", ""
    if written:
        arc = max(written, key=lambda arc: arc["gate"]["worst"]["share"])
        gate, gate_set_by = fixed(arc["gate"]["worst"]["share"], 2), point_text(arc, arc["gate"]["worst"])
    return row([*cells, set_by, gate, gate_set_by])


def left_out_row(record: dict, arc: dict) -> str:
    return row([record["cell"], record["corner"], arc_name(arc), fixed(arc["worst"]["share"], 2), describe(arc["worst"])])


def stage_row(record: dict) -> str:
    tables = record["tables"]
    cells = [
        record["cell"],
        record["corner"],
        str(len(tables)),
        span([table["coarse"][0] for table in tables]),
        span([table["coarse"][1] for table in tables]),
        worst((table["interpolation_error_pct"] for table in tables), 3),
    ]
    for region in REGIONS:
        for law in LAWS:
            errors = (table["laws"][law][device]["errors"][region]["worst_pct"] for table in tables for device in DEVICES)
            cells.append(worst(errors, 1))
    return row(cells)


def model_worst(record: dict, arc: dict, model: str) -> str:
    if model not in record["forms"]:
        return NOT_RUN
    if model not in arc["lumped"]:
        return "rejected"
    return worst((point_share(point) for point in arc["lumped"][model]), 2)


def arc_row(record: dict, arc: dict) -> str:
    shares = [model_worst(record, arc, model) for model in MODELS]
    gate = fixed(arc["gate"]["worst"]["share"], 2) if arc["status"] == WRITTEN else LEFT_OUT
    return row([record["cell"], arc_name(arc), chain_text(arc), *shares, arc["status"], gate, fixed(ac_difference(arc), 2)])


def tie_row(record: dict) -> str:
    cells = [record["cell"], record["corner"]]
    for model in TIE_MODELS:
        if model not in record["forms"]:
            cells += [NOT_RUN, NOT_RUN]
            continue
        points = [point for arc in record["arcs"] for point in arc["lumped"][model]]
        cells += [worst((point_share(point) for point in points), 2), within(points)]
    return row(cells)


def _check_forms(forms: list[str], name: str) -> None:
    if len(set(forms)) != len(forms) or not set(forms) <= set(MODELS) or WRITTEN_FORM not in forms:
        raise ReportError(f"{name}: forms {forms} are not distinct forms of {', '.join(MODELS)} that include {WRITTEN_FORM}")


def review_rows(record: dict) -> list[str]:
    rows = []
    for arc in record["arcs"]:
        for point in arc.get("review", {}).get("points", []):
            cells = [record["cell"], record["corner"], arc_name(arc), point["input_edge"], f"{point['slew']:g}", f"{point['load']:g}"]
            rows.append(row([*cells, fixed(point_share(point), 2), arc["status"]]))
    return rows


def _check_arc(record: dict, arc: dict, where: str, name: str) -> None:
    """The forms run, the status and the gate of one arc."""
    # An arc that the first landing rejects still runs in the chain forms, so it alone may lack
    # first-landing points while forms names the first landing.
    rejected = {entry["arc"] for entry in record["rejected"]}
    for form in record["forms"]:
        if form in arc["lumped"]:
            walk(arc["lumped"][form], [POINT], name, ReportError, f"{where}.lumped.{form}")
        elif form != "first_landing" or rejected_name(arc) not in rejected:
            raise ReportError(f"{name}: {where}.lumped.{form} is missing, and forms names it")

    status, share = arc["status"], arc["worst"]["share"]
    if status not in (WRITTEN, LEFT_OUT):
        raise ReportError(f"{name}: {where}.status = {status!r} is neither {WRITTEN} nor {LEFT_OUT}")
    if (status == WRITTEN) != (share <= 1.0):
        raise ReportError(f"{name}: {where} is {status} with a worst share of {share:g}")
    if status == WRITTEN and "gate" not in arc:
        raise ReportError(f"{name}: {where} is written and has no gate")
    if status == LEFT_OUT and "gate" in arc:
        raise ReportError(f"{name}: {where} is left out and has a gate")
    worsts = {"worst": arc["worst"]}
    if "review" in arc:
        walk(arc["review"], GATE, name, ReportError, f"{where}.review")
        worsts["review.worst"] = arc["review"]["worst"]
    if "gate" in arc:
        walk(arc["gate"], GATE, name, ReportError, f"{where}.gate")
        worsts["gate.worst"] = arc["gate"]["worst"]
    for field, found in worsts.items():
        if found["figure"] not in FIGURES:
            raise ReportError(f"{name}: {where}.{field}.figure = {found['figure']!r} is not {' or '.join(FIGURES)}")


def _check(record: dict, name: str, forms: list[str]) -> None:
    """Shapes that walk cannot see, such as grid sizes, square matrices and the diagonal the AC share divides by."""
    if record["forms"] != forms:
        raise ReportError(f"{name}: forms {record['forms']} are not the forms {forms} of run.json")
    if record["rejected"] and "first_landing" not in forms:
        raise ReportError(f"{name}: arcs are rejected, and the first landing was not run")
    if record["units"] != UNITS:
        raise ReportError(f"{name}: units are {record['units']}, and the report prints ps and fF")
    if not record["arcs"] and not record["rejected"]:
        raise ReportError(f"{name}: no arc was modelled or rejected")
    if record["arcs"] and not record["tables"]:
        raise ReportError(f"{name}: arcs are modelled, and no stage table is given")
    for index, table in enumerate(record["tables"]):
        if len(table["coarse"]) != 2:
            raise ReportError(f"{name}: tables[{index}].coarse = {table['coarse']} is not a gate and an output line count")
    for index, arc in enumerate(record["arcs"]):
        _check_arc(record, arc, f"arcs[{index}]", name)
        capacitance = arc["capacitance"]
        size = len(capacitance["nets"])
        for field in ("matrix", "ac"):
            if len(capacitance[field]) != size or any(len(line) != size for line in capacitance[field]):
                raise ReportError(f"{name}: arcs[{index}].capacitance.{field} is not {size} by {size}, one line per net")
        if any(capacitance["matrix"][net][net] <= 0 for net in range(size)):
            raise ReportError(f"{name}: arcs[{index}].capacitance.matrix has a net whose own capacitance is not positive")
        if all(value is None for line in capacitance["ac"] for value in line):
            raise ReportError(f"{name}: arcs[{index}].capacitance.ac gives no entry")


def _ordered(run: dict, cells: list[dict]) -> list[dict]:
    """The cells in corner order, and in run.json's order within a corner, each checked."""
    keys = list(run["cells"])
    found = {}
    for record in cells:
        name = f"{record.get('cell')}/{record.get('corner')}" if isinstance(record, dict) else "a cell record"
        walk(record, CELL, name, ReportError)
        if name not in keys or name in found:
            raise ReportError(f"{name} is not among the cells of run.json, or comes twice")
        _check(record, name, run["forms"])
        found[name] = record
    missing = [key for key in keys if key not in found]
    if missing:
        raise ReportError(f"run.json names {', '.join(missing)}, and no record is given for it")

    def rank(name: str) -> tuple:
        corner = found[name]["corner"]
        return CORNER_ORDER.get(corner, len(CORNER_ORDER)), corner, keys.index(name)

    return [found[name] for name in sorted(found, key=rank)]


def forms_text(forms: list[str]) -> str:
    """A sentence naming the forms the run left out, if any."""
    names = [MODEL_NAMES[model] for model in MODELS if model not in forms]
    if not names:
        return ""
    if len(names) == 1:
        return f" The {names[0]} form was not run, and its columns read {NOT_RUN}."
    return f" The {', '.join(names[:-1])} and {names[-1]} forms were not run, and their columns read {NOT_RUN}."


def render(run: dict, cells: list[dict]) -> str:
    walk(run, RUN, "run.json", ReportError)
    _check_forms(run["forms"], "run.json")
    if not run["cells"]:
        raise ReportError("run.json names no cell")
    cells = _ordered(run, cells)
    corners = list(dict.fromkeys(record["corner"] for record in cells))

    lines = [
        "# Driver models",
        "",
        "The driver of an arc is the chain of stages that the arc passes through from the input pin to the output, "
        "integrated as one system of node equations. The current of each stage is its own DC current, swept past "
        "both rails and committed as a coarse table that is read through a bicubic spline. This current-source "
        "form is the model we write. The modified alpha-power law of the MRTD paper (Section 3.2) is fitted beside "
        "it to the same sweeps, once as printed and once with a smooth turn-on. The nets of the chain are tied by "
        "a capacitance matrix from transient charge runs, checked against an AC admittance run. Each model is run "
        "into a lumped capacitor beside the transistor-level cell at the first, middle and last slew and load of the "
        "kit grid, on both input edges, and its share of the bound, "
        f"{BOUND_PERCENT:g} % or {BOUND_PS:g} ps, whichever is larger, is reported here. A point is within the "
        "bound when its delay and slew shares are both at most 1.",
        "",
        "An arc is written when every one of its points in the table form is within the bound, and left out "
        "otherwise. Those points chose the arc, so each written arc is also run at eight points that neither the "
        "fit nor the choice saw. Their slews are the geometric means of the grid's first and middle and of its "
        "middle and last slew, their loads are the same means of its loads, both input edges are run, and the "
        "arc's gate share is the worst of the eight. Review points, where a written arc was found outside the "
        "bound, join the choice points of every written arc of their cell and corner.",
        "",
        "| model | stages | current | ties |",
        "|---|---|---|---|",
        "| first landing | output stage only, its gate a straight ramp with the delay and slew measured once per "
        "input slew at the middle load | printed law | C_m and C_d of the output stage |",
        "| printed law | chain | printed law | matrix |",
        "| smooth law | chain | law with smooth turn-on | matrix |",
        "| table | chain | table | matrix as measured from both sides |",
        "| symmetric ties | chain | table | each tie as measured with the later net ramped |",
        "",
        f"Modelled by `{run['command']}` at commit {described(run['commit'])} in {run['wall_seconds'] / 60:.1f} "
        f"minutes of wall time and {run['core_seconds'] / 60:.1f} core minutes, and written by `ubiety-pi report-drivers`."
        + forms_text(run["forms"]),
        "",
        "## Summary",
        "",
        "Each worst share is taken over every modelled arc of the cell and every point of its lumped-load check, "
        "and the count beside it gives the points within the bound. An arc that the first landing rejects is still "
        "modelled in the chain forms. The gate share is the worst over the written arcs.",
        "",
        "| cell | corner | arcs modelled | rejected | written | first landing | within | printed law | within "
        "| smooth law | within | table | within | table worst set by | gate | gate worst set by |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *(summary_row(record) for record in cells),
        "",
        "## Written and left-out arcs",
        "",
    ]

    left_out_arcs = [(record, arc) for record in cells for arc in record["arcs"] if arc["status"] == LEFT_OUT]
    if left_out_arcs:
        lines += [
            "The arcs below are left out, each with the table-form point that sets its worst share, and every other "
            "modelled arc is written.",
            "",
            "| cell | corner | arc | worst share | point |",
            "|---|---|---|---|---|",
            *(left_out_row(record, arc) for record, arc in left_out_arcs),
        ]
    else:
        lines.append("Every modelled arc was written.")

    reviewed = [line for record in cells for line in review_rows(record)]
    lines += ["", "## Review points", ""]
    if reviewed:
        lines += [
            "Each review point runs on every arc of its cell and corner that the choice points write, and joins "
            "those points, so an arc that misses it is left out.",
            "",
            "| cell | corner | arc | input | slew (ps) | load (fF) | share | status |",
            "|---|---|---|---|---|---|---|---|",
            *reviewed,
        ]
    else:
        lines.append("No review point ran.")

    lines += [
        "",
        "## Stage tables",
        "",
        "The interpolation error is the worst error of a committed table on the grid lines held back from it, in "
        f"percent of the stage's on-current, and the limit is {100.0 * LIMIT_SHARE:g} %. The law errors are taken "
        "on the same lines, in percent of each device's on-current, and each is the worst over both devices and "
        "every table of the cell.",
        "",
        "| cell | corner | tables | gate lines | output lines | interpolation error (%) | linear, printed (%) "
        "| linear, smooth (%) | saturation, printed (%) | saturation, smooth (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *(stage_row(record) for record in cells),
    ]

    lines += [
        "",
        "## Arcs",
        "",
        "The chain runs from the input pin through the output net of each stage. A net that toggles under the arc "
        "and is held at its final level in a stage is named after the chain. Each share is the worst of the arc's "
        "points, and an arc that the first landing rejected reads rejected in its column. The gate column gives a "
        "written arc's gate share. The AC difference is the largest difference between an entry of the AC run's "
        "matrix and the same entry from the charge runs, in percent of the diagonal entry of the net that takes the "
        "charge.",
    ]

    # one table per corner
    for corner in corners:
        rows = [arc_row(record, arc) for record in cells if record["corner"] == corner for arc in record["arcs"]]
        lines += ["", f"### At {corner}", ""]
        if not rows:
            lines.append(f"No arc was modelled at {corner}.")
            continue
        lines += [
            "| cell | arc | chain | first landing | printed law | smooth law | table | symmetric ties | status | gate "
            "| AC difference (%) |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
            *rows,
        ]

    lines += [
        "",
        "## Ties between nets",
        "",
        "The table model takes each tie as measured from both sides, so the charge into one net per volt on the "
        "other need not match its reverse, and it is the form we keep. The symmetric form takes the tie between "
        "two nets as measured with the later net ramped, in both directions, as the first landing's C_m was.",
        "",
        "| cell | corner | table | within | symmetric ties | within |",
        "|---|---|---|---|---|---|",
        *(tie_row(record) for record in cells),
    ]

    rejected = [(record, entry) for record in cells for entry in record["rejected"]]
    lines += ["", "## Rejected arcs", ""]
    if "first_landing" not in run["forms"]:
        lines.append("The first landing was not run, so no arc was rejected.")
    elif rejected:
        lines += ["| cell | corner | arc | reason |", "|---|---|---|---|"]
        for record, entry in rejected:
            arc = entry["arc"].removesuffix(f" {NO_SIDE_INPUTS}")
            lines.append(f"| {record['cell']} | {record['corner']} | {arc} | {entry['reason']} |")
    else:
        lines.append("No arc was rejected.")

    left_out = [entry.replace("/", " at ") for entry in run["left_out"]]
    lines += ["", "## Left out", ""]
    lines.append(f"Left out of the run: {', '.join(left_out)}." if left_out else "No cell was left out of the run.")
    return "\n".join(lines) + "\n"


def main(records: Path, output: Path) -> int:
    try:
        text = render(*load(records))
    except ReportError as error:
        print(f"drivers report: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")
    return 0
