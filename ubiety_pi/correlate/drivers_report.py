"""reports/drivers.md from the run.json and CORNER/CELL.json records that `ubiety-pi drivers` writes.

A cell in run.json without its record, or a record lacking a field that the report prints, stops the report.
"""

from __future__ import annotations

import json
import sys
from pathlib import Path

from ..characterise.logic import side_label
from ..characterise.tables import BOUND_PERCENT, BOUND_PS
from ..provenance import described
from .lines_report import fixed
from .records import OPTIONAL_NUMBER, AnyLength, walk

CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}
NO_SIDE_INPUTS = side_label(())
UNITS = {"time": "1ps", "capacitance": "1ff"}
REGIONS = ("linear", "saturation")
DEVICES = ("nmos", "pmos")
CAPACITANCES = ("miller", "drain")

DEVICE = {"errors": {region: {"worst_pct": OPTIONAL_NUMBER} for region in REGIONS}}
POINT = {"input_edge": str, "slew": float, "load": float, "delay_share": float, "transition_share": float}
ARC = {
    "related": str,
    "output": str,
    "side_label": str,
    "gate": {"net": str, "pin": bool},
    "nmos": DEVICE,
    "pmos": DEVICE,
    "capacitance": {"miller": float, "drain": float, "miller_ac": float, "drain_ac": float},
    "lumped": [POINT],
}
CELL = {"cell": str, "corner": str, "units": {"time": str, "capacitance": str}, "arcs": AnyLength(ARC), "rejected": AnyLength({"arc": str, "reason": str})}
RUN = {"command": str, "commit": str, "left_out": AnyLength(str), "cells": {}, "wall_seconds": float, "core_seconds": float}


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


def worst(values, digits: int, signed: bool = False) -> str:
    """The value of largest magnitude, or none where a region or a cell has no value at all."""
    values = [value for value in values if value is not None]
    return fixed(max(values, key=abs), digits, signed) if values else "none"


def ac_difference(arc: dict, name: str) -> float:
    """AC less charge result, as a share of the stage's C_m + C_d.

    C_m can be near zero or below it, where the held output moves another stage whose
    coupling back to the gate cancels the stage's own, so it is no base for a share.
    """
    capacitance = arc["capacitance"]
    return 100.0 * (capacitance[f"{name}_ac"] - capacitance[name]) / (capacitance["miller"] + capacitance["drain"])


def arc_row(cell: str, arc: dict) -> str:
    gate = arc["gate"]["net"] + (" (pin)" if arc["gate"]["pin"] else "")
    errors = [worst([arc[device]["errors"][region]["worst_pct"]], 1) for device in DEVICES for region in REGIONS]
    farads = [fixed(arc["capacitance"][name] * 1e15, 3) for name in CAPACITANCES]
    differences = [fixed(ac_difference(arc, name), 2, signed=True) for name in CAPACITANCES]
    shares = [worst((point[field] for point in arc["lumped"]), 2) for field in ("delay_share", "transition_share")]
    return "| " + " | ".join([cell, arc_name(arc), gate, *errors, *farads, *differences, *shares]) + " |"


def summary_row(record: dict) -> str:
    arcs = record["arcs"]
    errors = [worst((arc[device]["errors"][region]["worst_pct"] for arc in arcs for device in DEVICES), 1) for region in REGIONS]
    differences = [worst((ac_difference(arc, name) for arc in arcs), 2, signed=True) for name in CAPACITANCES]
    largest, set_by = "none", ""
    points = [(max(point["delay_share"], point["transition_share"]), arc, point) for arc in arcs for point in arc["lumped"]]
    if points:
        share, arc, point = max(points, key=lambda entry: entry[0])
        largest = fixed(share, 2)
        set_by = f"{arc_name(arc)}, {point['input_edge']} input, {point['slew']:g} ps, {point['load']:g} fF"
    counts = [str(len(arcs)), str(len(record["rejected"]))]
    return "| " + " | ".join([record["cell"], record["corner"], *counts, *errors, *differences, largest, set_by]) + " |"


def _ordered(run: dict, cells: list[dict]) -> list[dict]:
    """The cells in corner order, and in run.json's order within a corner, each checked."""
    keys = list(run["cells"])
    found = {}
    for record in cells:
        name = f"{record.get('cell')}/{record.get('corner')}" if isinstance(record, dict) else "a cell record"
        walk(record, CELL, name, ReportError)
        if name not in keys or name in found:
            raise ReportError(f"{name} is not among the cells of run.json, or comes twice")
        if record["units"] != UNITS:
            raise ReportError(f"{name}: units are {record['units']}, and the report prints ps and fF")
        if not record["arcs"] and not record["rejected"]:
            raise ReportError(f"{name}: no arc was fitted or rejected")
        for index, arc in enumerate(record["arcs"]):
            if arc["capacitance"]["miller"] + arc["capacitance"]["drain"] <= 0:
                raise ReportError(f"{name}: arcs[{index}] has a charge C_m + C_d that is not positive")
        found[name] = record
    missing = [key for key in keys if key not in found]
    if missing:
        raise ReportError(f"run.json names {', '.join(missing)}, and no record is given for it")

    def rank(name: str) -> tuple:
        corner = found[name]["corner"]
        return CORNER_ORDER.get(corner, len(CORNER_ORDER)), corner, keys.index(name)

    return [found[name] for name in sorted(found, key=rank)]


def render(run: dict, cells: list[dict]) -> str:
    walk(run, RUN, "run.json", ReportError)
    if not run["cells"]:
        raise ReportError("run.json names no cell")
    cells = _ordered(run, cells)
    corners = list(dict.fromkeys(record["corner"] for record in cells))

    lines = [
        "# Fitted drivers",
        "",
        "Per arc and corner, the pull-up and pull-down currents of the output stage are fitted to the "
        "modified alpha-power law of the MRTD paper (Section 3.2), and C_m and C_d come from charge runs "
        "on the same stage. One DC sweep point in four is held back from each fit, and the errors are "
        "taken on those points in percent of the device's on-current. The fitted driver is also run into "
        "a lumped capacitor beside the transistor-level cell. Its share of the bound, "
        f"{BOUND_PERCENT:g} % or {BOUND_PS:g} ps, whichever is larger, is reported here and gates nothing.",
        "",
        f"Fitted by `{run['command']}` at commit {described(run['commit'])} in {run['wall_seconds'] / 60:.1f} "
        f"minutes of wall time and {run['core_seconds'] / 60:.1f} core minutes, and written by `ubiety-pi report-drivers`.",
        "",
        "## Summary",
        "",
        "Each worst is taken over every fitted arc of the cell and, for the errors, over both devices. "
        "The AC difference is the AC admittance's value less the charge runs', as a share of C_m + C_d.",
        "",
        "| cell | corner | arcs fitted | rejected | worst linear error (%) | worst saturation error (%) "
        "| C_m AC difference (%) | C_d AC difference (%) | lumped share | set by |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [summary_row(record) for record in cells]

    # one table per corner
    for corner in corners:
        rows = [arc_row(record["cell"], arc) for record in cells if record["corner"] == corner for arc in record["arcs"]]
        lines += ["", f"## Arcs at {corner}", ""]
        if not rows:
            lines.append(f"No arc was fitted at {corner}.")
            continue
        lines += [
            "| cell | arc | gate net | NMOS linear (%) | NMOS saturation (%) | PMOS linear (%) | PMOS saturation (%) "
            "| C_m (fF) | C_d (fF) | C_m AC (%) | C_d AC (%) | delay share | slew share |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
            *rows,
        ]

    rejected = [(record, entry) for record in cells for entry in record["rejected"]]
    lines += ["", "## Rejected arcs", ""]
    if rejected:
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
