"""signoff bench of one sample cell's driver models at one corner, on signoff's header and netlist.

Each arc that drivers/CORNER.json writes runs at its eight gate points, and at the review points of
its cell and corner, against the transistor-level cell, and the worst share of the bound is
printed with the arc and point that set it. The cell's arcs, from its truth table, are counted
where the model file does not write them and signoff/pending does not name them. A cell with no
written arc prints no worst share and fails.
"""

from __future__ import annotations

import argparse
import dataclasses
import os
import sys
from pathlib import Path

from ..characterise import logic
from ..characterise.cell import open_cell, static_states
from ..correlate.pending import read_pending
from ..drivers import DriverError
from ..drivers.gate import WRITTEN, arc_name, describe, point_share, unlisted, worst_arc
from ..drivers.library import ModelError, read_cell
from ..drivers.model import gate_points, written_points
from ..drivers.review import REVIEW_POINTS, points_of, read_points
from ..kit import KitError, prepare_netlist, subcircuit_ports
from ..provenance import core_seconds
from ..spice.runner import SimulationError

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# signoff's corner against the model file's, in V and degrees
SAME_CORNER = 1e-9


class BenchError(Exception):
    pass


def _environment() -> dict[str, str]:
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench with its corner, header and netlist")
    return {name: os.environ[name] for name in ENVIRONMENT}


def signoff_context(cell: str, settings: dict[str, str], model: dict, workers: int):
    """Our context of the cell at signoff's corner, its decks on signoff's header and netlist."""
    context = open_cell(cell, settings["SIGNOFF_CORNER"], Path(settings["SIGNOFF_DIR"]), workers)
    vdd, temperature = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_TEMP"])
    for name, given, ours in (
        ("vdd", vdd, context.corner.vdd),
        ("vdd of the model file", vdd, model["vdd"]),
        ("temperature", temperature, context.corner.temperature),
        ("temperature of the model file", temperature, model["temperature"]),
    ):
        if abs(given - float(ours)) > SAME_CORNER:
            raise BenchError(f"signoff's corner {settings['SIGNOFF_CORNER']} has {name.split()[0]} {given:g}, ours {name} {ours:g}")
    netlist = prepare_netlist(Path(settings["SIGNOFF_NETLIST"]), cell)
    if subcircuit_ports(netlist, cell) != context.ports:
        raise BenchError(f"{cell} in signoff's netlist has ports {subcircuit_ports(netlist, cell)}, the kit's {context.ports}")
    header = Path(settings["SIGNOFF_HEADER"]).read_text()
    return dataclasses.replace(context, header=header, netlist=netlist)


def cell_arcs(context) -> list[dict]:
    table, _ = static_states(context)
    return [
        {"related": arc.related, "output": arc.output, "side": dict(arc.side), "sense": arc.sense}
        for arc in logic.arcs(table, context.inputs)
    ]


def run(cell: str, models: Path, pending: Path, review_points: Path, workers: int) -> int:
    settings = _environment()
    corner = settings["SIGNOFF_CORNER"]
    rows, problems = read_pending(pending)
    if problems:
        raise BenchError("; ".join(problems))
    keys = {row.key for row in rows}
    review = points_of(read_points(review_points), cell, corner)
    model = read_cell(models, corner, cell)
    context = signoff_context(cell, settings, model, workers)

    # arcs neither written nor listed
    missing = unlisted(cell, corner, cell_arcs(context), model, keys)
    for arc in missing:
        print(f"# {arc_name(arc)}: neither written in {models}/{corner}.json nor named in {pending}")
    print(f"unlisted_arcs = {len(missing)}")

    # gate and review points of the written arcs
    written = [arc for arc in model["arcs"] if arc.get("status") == WRITTEN]
    if not written:
        print(f"gate: {cell} has no written arc at {corner}, so it prints no worst share", file=sys.stderr)
        return 1
    gate = gate_points(context, model["tables"], written)
    reviewed = written_points(context, model["tables"], written, review, "review references") if review else {}
    judged = []
    for index, arc in enumerate(written):
        for kind, points in (("gate", gate[index]), ("review", reviewed.get(index, []))):
            if points:
                within = sum(point_share(point) <= 1.0 for point in points)
                print(f"# {arc_name(arc)}: {within} of {len(points)} {kind} points within, worst {max(map(point_share, points)):.3f}")
        judged.append((arc, gate[index] + reviewed.get(index, [])))
    arc, worst = worst_arc(judged)
    print(f"# worst gate or review point: {arc_name(arc)}, {describe(worst, model['units'])}")
    print(f"worst_gate_share = {worst['share']:.4f}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ubiety_pi.benches.gate", description=__doc__.splitlines()[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--models", type=Path, default=Path("drivers"), help="folder of the committed CORNER.json files")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--review-points", type=Path, default=REVIEW_POINTS, help="points run beside the gate points")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once; signoff runs every corner at once")
    arguments = parser.parse_args(argv)

    started = core_seconds()
    try:
        status = run(arguments.cell, arguments.models, arguments.pending, arguments.review_points, arguments.jobs)
    except (BenchError, ModelError, DriverError, KitError, SimulationError, logic.LogicError) as error:
        print(f"gate: {error}", file=sys.stderr)
        return 1
    print(f"# core seconds: {core_seconds() - started:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
