"""The ubiety-pi command."""

from __future__ import annotations

import argparse
import json
import os
import shlex
import sys
from pathlib import Path

from .drivers.review import REVIEW_POINTS
from .kit import CORNERS, Kit, KitError

# forms of the driver check, as drivers.model.CHECKED_FORMS, without loading it to parse arguments
CHECKED_FORMS = ("first_landing", "table", "printed", "smooth", "table_symmetric")
from .provenance import core_seconds


def _check_leave_out(arguments, doing: str) -> None:
    named = {f"{cell}/{corner}" for cell in arguments.cells for corner in arguments.corners}
    unknown = sorted(set(arguments.leave_out) - named)
    if unknown:
        raise SystemExit(f"--leave-out names no cell and corner being {doing}: {', '.join(unknown)}")


def _characterise(arguments) -> int:
    from .characterise.cell import characterise
    from .liberty.writer import write_library
    from .spice.runner import connect

    kit = Kit()
    command = "ubiety-pi " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    build = Path(arguments.build)
    started = core_seconds()
    missing = sorted(set(arguments.sample) - set(arguments.cells))
    if missing or (arguments.sample_library and not arguments.sample):
        raise SystemExit(f"sample cells {missing or 'none'} must be among --cells")
    _check_leave_out(arguments, "characterised")
    sampled = sorted(entry for entry in arguments.leave_out if entry.split("/")[0] in arguments.sample)
    if sampled:
        raise SystemExit(f"--leave-out names a sample cell, which CI rebuilds at every corner: {', '.join(sampled)}")
    connect(arguments.scheduler)
    for corner in arguments.corners:
        models = []
        for cell in arguments.cells:
            if f"{cell}/{corner}" in arguments.leave_out:
                print(f"{cell} {corner}: left out by --leave-out, not characterised")
                continue
            model = characterise(cell, corner, build, arguments.jobs, kit)
            folder = build / "models" / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{cell}.json").write_text(json.dumps(model, indent=1))
            between = model["between_points"]
            print(
                f"{cell} {corner}: grid {len(model['index_1'])}x{len(model['index_2'])}, "
                f"worst midpoint {between['ratio']:.2f} of the bound after {between['rounds']} added rounds"
            )
            for miss in model["left_out"]:
                print(
                    f"{cell} {corner}: left out of the library, {miss['group']} {miss['table']} misses its midpoint "
                    f"at slew {miss['slew']:g} and load {miss['load']:g} by {miss['ratio']:.2f} of the bound "
                    f"({miss['interpolated']:.2f} interpolated, {miss['simulated']:.2f} simulated)"
                )
            models.append(model)
        conventions = kit.conventions(arguments.cells[0], corner)
        for cell in arguments.cells[1:]:
            if kit.conventions(cell, corner) != conventions:
                raise SystemExit(f"{cell}: its platform Liberty has other units or thresholds than {arguments.cells[0]}")
        # a cell with any group that misses its midpoints is left out whole, because sta would
        # otherwise time that pin pair with only the arcs that remain
        written = [model for model in models if not model["left_out"]]
        if not written:
            raise SystemExit(f"every cell is left out at {corner}")
        libraries = [(arguments.library, written)]
        if arguments.sample_library:
            sample = [model for model in written if model["cell"] in arguments.sample]
            libraries.append((arguments.sample_library, sample))
        for prefix, chosen in libraries:
            path = Path(f"{prefix}_{corner}.lib")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(write_library(f"{path.stem}", chosen, conventions, command))
            print(f"wrote {path}")
    print(f"characterisation core-time: {core_seconds() - started:.0f} s")
    return 0


def _drivers(arguments) -> int:
    import time

    from .drivers.committed import corner_file, write_corner
    from .drivers.gate import WRITTEN, describe
    from .drivers.model import characterise_drivers
    from .drivers.review import points_of, read_points
    from .provenance import commit
    from .spice.runner import connect

    kit = Kit()
    _check_leave_out(arguments, "fitted")
    missing = sorted(set(arguments.sample) - set(arguments.cells))
    if missing:
        raise SystemExit(f"sample cells {missing} must be among --cells")
    review = read_points(Path(arguments.review_points))
    connect(arguments.scheduler)
    out = Path(arguments.out)
    started, wall = core_seconds(), time.time()
    command = "ubiety-pi " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    record = {"command": command, "commit": commit(), "forms": arguments.forms, "left_out": sorted(arguments.leave_out), "cells": {}}
    for corner in arguments.corners:
        models = []
        for cell in arguments.cells:
            if f"{cell}/{corner}" in arguments.leave_out:
                print(f"{cell} {corner}: left out by --leave-out, not fitted")
                continue
            cell_started = core_seconds()
            model = characterise_drivers(
                cell, corner, Path(arguments.build), arguments.jobs, kit, forms=tuple(arguments.forms),
                review=tuple(points_of(review, cell, corner)),
            )
            folder = out / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{cell}.json").write_text(json.dumps(model, indent=1))
            record["cells"][f"{cell}/{corner}"] = {"core_seconds": core_seconds() - cell_started, "wall_seconds": model["seconds"]}
            models.append(model)
            written = [arc for arc in model["arcs"] if arc["status"] == WRITTEN]
            print(f"{cell} {corner}: {len(written)} of {len(model['arcs'])} arcs written")
            for arc in model["arcs"]:
                name = f"{arc['related']}->{arc['output']} {arc['side_label']}"
                gate = f", gate {arc['gate']['worst']['share']:.2f}" if arc["status"] == WRITTEN else ""
                print(f"    {name}: {arc['status']}, worst {arc['worst']['share']:.2f} ({describe(arc['worst'])}){gate}")
        if arguments.models:
            content = corner_file(corner, models, command, record["commit"])
            write_corner(Path(arguments.models) / f"{corner}.json", content)
            if arguments.sample:
                sample = {**content, "cells": {cell: entry for cell, entry in content["cells"].items() if cell in arguments.sample}}
                write_corner(Path(arguments.models) / "sample" / f"{corner}.json", sample)
    record["wall_seconds"] = time.time() - wall
    record["core_seconds"] = core_seconds() - started
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.json").write_text(json.dumps(record, indent=1))
    print(f"driver fitting: {record['wall_seconds']:.0f} s wall, {record['core_seconds']:.0f} s core-time")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ubiety-pi")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="characterise cells and write one Liberty per corner")
    characterise.add_argument("--cells", nargs="+", required=True)
    characterise.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    characterise.add_argument("--library", required=True, help="path prefix; _<corner>.lib is appended")
    characterise.add_argument("--build", default="build")
    characterise.add_argument("--sample", nargs="*", default=[], help="cells of the sample library")
    characterise.add_argument("--sample-library", help="path prefix of a library holding only the sample cells")
    characterise.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    characterise.add_argument("--scheduler", metavar="HOST:PORT", help="run the ngspice jobs on this dask.distributed scheduler's workers")
    characterise.add_argument(
        "--leave-out", nargs="*", default=[], metavar="CELL/CORNER", help="neither characterised nor written at that corner"
    )
    characterise.set_defaults(handler=_characterise)

    drivers = commands.add_parser("drivers", help="model every arc as its chain of stages and write build/drivers/CORNER/CELL.json")
    drivers.add_argument("--cells", nargs="+", required=True)
    drivers.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    drivers.add_argument("--build", default="build")
    drivers.add_argument("--out", default="build/drivers")
    drivers.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    drivers.add_argument("--scheduler", metavar="HOST:PORT", help="run the ngspice jobs on this dask.distributed scheduler's workers")
    drivers.add_argument("--leave-out", nargs="*", default=[], metavar="CELL/CORNER", help="not fitted at that corner")
    drivers.add_argument("--forms", nargs="+", default=list(CHECKED_FORMS), choices=CHECKED_FORMS, help="forms run into the lumped loads")
    drivers.add_argument("--models", help="folder of the corner files CORNER.json, and of sample/CORNER.json with --sample")
    drivers.add_argument("--sample", nargs="*", default=[], help="cells of the sample's corner files")
    drivers.add_argument(
        "--review-points", default=str(REVIEW_POINTS), help="points that join the choice points of each written arc"
    )
    drivers.set_defaults(handler=_drivers)

    compare = commands.add_parser("compare-drivers", help="compare rebuilt corner files of driver models with the committed ones")
    compare.add_argument("built")
    compare.add_argument("committed")
    compare.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    compare.set_defaults(handler=_compare_drivers)

    rows = commands.add_parser("pending-drivers", help="rewrite the driver rows of signoff/pending from drivers/CORNER.json")
    rows.add_argument("models")
    rows.add_argument("pending")
    rows.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    rows.set_defaults(handler=_pending_drivers)

    pending = commands.add_parser("pending", help="print signoff/pending and refuse any accuracy figure on it")
    pending.add_argument("arguments", nargs=argparse.REMAINDER)
    pending.set_defaults(handler=lambda a: _pending(a.arguments))

    report = commands.add_parser("report-liberty", help="write reports/liberty.md from signoff's report.json")
    report.add_argument("report_json")
    report.add_argument("output")
    report.add_argument("--steps", default="reports/step_study.json", help="record of scripts/step_study.py")
    report.set_defaults(handler=_report_liberty)

    lines = commands.add_parser("report-lines", help="write reports/lines.md from the lines bench's build/xtalk records")
    lines.add_argument("records", help="folder of the bench's <case>.json records")
    lines.add_argument("output")
    lines.add_argument("--cases", default="tests/cases/buses/cases.list", help="committed case list giving the order")
    lines.set_defaults(handler=_report_lines)

    xtalk = commands.add_parser(
        "xtalk", help="run the xtalk bench's bus cases on our own model header, the alpha-power laws beside the table"
    )
    xtalk.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    xtalk.add_argument("--cases", default="tests/cases/xtalk/cases.list")
    xtalk.add_argument("--models", default="drivers", help="folder of the committed CORNER.json files")
    xtalk.add_argument("--build", default="build", help="run cache, and records in xtalk/CORNER")
    xtalk.add_argument("--laws", nargs="*", default=[], choices=["printed", "smooth"], help="forms of the law to run by MRTD too")
    xtalk.add_argument("--jobs", type=int, help="ngspice processes at once; default one per core")
    xtalk.set_defaults(handler=_xtalk)

    xtalk_report = commands.add_parser("report-xtalk", help="write reports/xtalk.md from the xtalk bench's build/xtalk/CORNER records")
    xtalk_report.add_argument("records", help="folder of the bench's CORNER/<case>.json records")
    xtalk_report.add_argument("output")
    xtalk_report.add_argument("--cases", default="tests/cases/xtalk/cases.list", help="committed case list giving the order")
    xtalk_report.set_defaults(handler=_report_xtalk)

    drivers_report = commands.add_parser("report-drivers", help="write reports/drivers.md from build/drivers")
    drivers_report.add_argument("records", help="folder of run.json and the CORNER/CELL.json records")
    drivers_report.add_argument("output")
    drivers_report.set_defaults(handler=_report_drivers)

    mapping = commands.add_parser("map", help="map designs onto each library with Yosys and prove them equal to the RTL")
    mapping.add_argument("--designs", required=True, help="list of Verilog files and top modules")
    mapping.add_argument("--liberty", nargs="+", required=True)
    mapping.add_argument("--build", default="build/mapping")
    mapping.set_defaults(handler=_map)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except _refusals() as error:
        print(f"ubiety-pi: {error}", file=sys.stderr)
        return 1


def _refusals() -> tuple[type[Exception], ...]:
    # The except clause calls this only once a handler has raised, so the reports and the
    # map command do not load the ngspice runner and jinja2 just to start.
    from .characterise.logic import LogicError
    from .drivers import DriverError
    from .drivers.library import ModelError
    from .drivers.stage import StageError
    from .mapping.yosys import MappingError
    from .spice.runner import SimulationError

    return KitError, LogicError, SimulationError, DriverError, StageError, ModelError, MappingError


def _pending(arguments: list[str]) -> int:
    from .correlate import pending

    return pending.main(arguments)


def _report_liberty(arguments) -> int:
    from .correlate import liberty_report

    return liberty_report.main(Path(arguments.report_json), Path(arguments.output), Path(arguments.steps))


def _map(arguments) -> int:
    from .mapping.yosys import map_all

    lines = map_all(Path(arguments.designs), [Path(p) for p in arguments.liberty], Path(arguments.build))
    print("\n".join(lines))
    return 0


def _report_lines(arguments) -> int:
    from .correlate import lines_report

    return lines_report.main(Path(arguments.records), Path(arguments.output), Path(arguments.cases))


def _xtalk(arguments) -> int:
    from .benches import xtalk
    from .lines.buses import CaseError, read_buses

    try:
        cases = read_buses(Path(arguments.cases))
        for corner in arguments.corners:
            lines = xtalk.corner(
                cases, corner, Path(arguments.models), Path(arguments.build), None,
                arguments.jobs or len(os.sched_getaffinity(0)), laws=tuple(arguments.laws),
            )
            print("\n".join(f"{corner}: {line}" for line in lines))
    except (xtalk.XtalkError, CaseError, OSError) as error:
        print(f"xtalk: {error}", file=sys.stderr)
        return 1
    return 0


def _report_xtalk(arguments) -> int:
    from .correlate import xtalk_report

    return xtalk_report.main(Path(arguments.records), Path(arguments.output), Path(arguments.cases))


def _compare_drivers(arguments) -> int:
    from .drivers.committed import main as compare

    return compare(Path(arguments.built), Path(arguments.committed), arguments.corners)


def _pending_drivers(arguments) -> int:
    from .drivers.committed import write_pending

    return write_pending(Path(arguments.models), Path(arguments.pending), arguments.corners)


def _report_drivers(arguments) -> int:
    from .correlate import drivers_report

    return drivers_report.main(Path(arguments.records), Path(arguments.output))


if __name__ == "__main__":
    sys.exit(main())
