"""signoff bench xtalk: crosstalk peak and coupled delay of every cell-driven bus at one corner.

MRTD and FDTD with the fitted drivers of drivers/CORNER.json are held to the transistor-level
bus, the kit cells driving the same pi-segment ladder in ngspice on signoff's header. The bench
prints the worst MRTD peak error over every case and functional edge and the worst share of the
bound of its in-phase and out-phase delays, each with the case that sets it, and FDTD, the peak
times and the quiet-aggressor delays beside them. A case that fails to run fails the bench.
"""

from __future__ import annotations

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

from ..characterise.cell import open_cell
from ..drivers.library import ModelError
from ..kit import KitError
from ..lines import bus_reference, coupled
from ..lines.buses import SCENARIOS, CaseError, CellBus, read_buses
from ..lines.drivers import DriverError
from ..lines.mrtd import SolverError
from ..lines.xtalk import FigureError
from ..provenance import commit, core_seconds
from ..spice.runner import SimulationError

CASE_LIST = Path("tests/cases/xtalk/cases.list")
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
SOLVERS = ("mrtd", "fdtd")
GATED = ("in_phase", "out_phase")
VICTIM = 1

# signoff's corner against the model file's, in V and degrees
SAME_CORNER = 1e-9


class XtalkError(Exception):
    pass


def _solver_record(case: CellBus, model: coupled.Model, reference: dict, run: coupled.Run) -> dict:
    response = run.responses[case.name]
    figures, errors = {}, {}
    for index, scenario in enumerate(SCENARIOS):
        figures[scenario.name] = coupled.victim_figures(case, scenario, model.vdd, response.time, response.far[VICTIM, index])
        errors[scenario.name] = coupled.compare(figures[scenario.name], reference[scenario.name])
    return {
        "cells": response.cells,
        "step_s": response.step,
        "steps": run.steps,
        "seconds": run.seconds,
        "together": sorted(run.responses),
        "figures": figures,
        "errors": errors,
    }


def judge(case: CellBus, corner: str, model: coupled.Model, reference: dict, responses: dict, laws: dict | None = None) -> dict:
    """One case's figures against the transistor-level run, as a record for reports/xtalk.md.

    reference maps each scenario to the time and victim far end of the transistor-level run;
    responses maps each solver, and laws each form of the alpha-power law run by MRTD, to the
    solver run that holds the case.
    """
    record = {"case": case.name, "cell": case.cell, "corner": corner, "arc": dataclasses.asdict(case.at(corner).arc)}
    record["reference"] = {
        scenario.name: coupled.victim_figures(case, scenario, model.vdd, *reference[scenario.name]) for scenario in SCENARIOS
    }
    for solver, run in responses.items():
        record[solver] = _solver_record(case, model, record["reference"], run)
    if laws:
        record["laws"] = {form: _solver_record(case, model, record["reference"], run) for form, run in laws.items()}
    return record


@dataclasses.dataclass(frozen=True)
class Worst:
    value: float
    case: str
    scenario: str


def worst_of(records: list[dict], solver: str, modes: tuple[str, ...], key: str, absolute: bool = True) -> Worst:
    """The largest figure over every record and scenario of the modes; the first of equal values."""
    found = None
    for record in records:
        for scenario in SCENARIOS:
            if scenario.mode not in modes:
                continue
            value = record[solver]["errors"][scenario.name][key]
            value = abs(value) if absolute else value
            if found is None or value > found.value:
                found = Worst(value, record["case"], scenario.name)
    if found is None:
        raise XtalkError(f"no {key} to judge over modes {', '.join(modes)}")
    return found


def summary(cases: list[CellBus], records: dict[str, dict], failures: dict[str, str]) -> list[str]:
    """The printed figures; a listed case that failed or has no record raises."""
    problems = [f"{name}: {reason}" for name, reason in failures.items()]
    problems += [f"{case.name}: missing from the run" for case in cases if case.name not in records and case.name not in failures]
    if problems:
        raise XtalkError("; ".join(problems))
    judged = [records[case.name] for case in cases]

    lines = []
    for solver in SOLVERS:
        prefix = "" if solver == "mrtd" else "fdtd_"
        peak = worst_of(judged, solver, ("functional",), "peak_error_v")
        delay = worst_of(judged, solver, GATED, "delay_share")
        peak_time = worst_of(judged, solver, ("functional",), "peak_time_error_s")
        quiet = worst_of(judged, solver, ("quiet",), "delay_share")
        lines += [
            f"# {solver} worst peak: {peak.case} {peak.scenario}",
            f"{prefix}worst_peak_error_mv = {peak.value * 1e3:.4f}",
            f"# {solver} worst delay: {delay.case} {delay.scenario}",
            f"{prefix}worst_delay_share = {delay.value:.4f}",
            f"# {solver} worst peak time: {peak_time.case} {peak_time.scenario}",
            f"{prefix}worst_peak_time_error_ps = {peak_time.value * 1e12:.4f}",
            f"# {solver} worst quiet-aggressor delay: {quiet.case} {quiet.scenario}",
            f"{prefix}worst_quiet_delay_share = {quiet.value:.4f}",
        ]
    return lines


def case_line(record: dict) -> str:
    mrtd, fdtd = record["mrtd"]["errors"], record["fdtd"]["errors"]
    peaks = " ".join(f"{mrtd[name]['peak_error_v'] * 1e3:+.2f}" for name in ("functional_rise", "functional_fall"))
    shares = " ".join(f"{mrtd[s.name]['delay_share']:.2f}" for s in SCENARIOS if s.mode in GATED)
    fdtd_shares = " ".join(f"{fdtd[s.name]['delay_share']:.2f}" for s in SCENARIOS if s.mode in GATED)
    return f"# {record['case']}: MRTD peak error {peaks} mV, delay shares {shares}; FDTD delay shares {fdtd_shares}"


def run(cases: list[CellBus], corner: str, models: Path, root: Path, header: str | None, records: Path, workers: int,
        vdd: float | None = None, temperature: float | None = None, laws: tuple[str, ...] = ()) -> tuple[dict, dict, dict]:
    """Every case at the corner: the transistor-level runs, then both solvers; records written per case.

    Each form of the alpha-power law in laws is also run by MRTD and recorded beside the table,
    which the bench itself never asks for.
    """
    records.mkdir(parents=True, exist_ok=True)
    found, failures, cost = {}, {}, {"reference_core_s": 0.0, "solver_core_s": 0.0}
    models_of, contexts = {}, {}
    for case in cases:
        try:
            model = coupled.arc_model(case, corner, models)
            if case.cell not in contexts:
                context = open_cell(case.cell, corner, root, workers)
                for name, given, ours in (("vdd", vdd, model.vdd), ("temperature", temperature, float(model.found["temperature"]))):
                    if given is not None and abs(given - ours) > SAME_CORNER:
                        raise XtalkError(f"signoff's corner {corner} has {name} {given:g}, the model file {ours:g}")
                contexts[case.cell] = dataclasses.replace(context, header=header) if header else context
            models_of[case.name] = model
        except (ModelError, KitError, XtalkError, FigureError, CaseError) as error:
            failures[case.name] = str(error)

    # transistor-level runs of every case in one pool
    started = core_seconds()
    references = {}
    try:
        references = bus_reference.references(
            [(contexts[case.cell], case) for case in cases if case.name in models_of], corner, VICTIM
        )
    except SimulationError as error:
        for case in cases:
            failures.setdefault(case.name, f"transistor-level run failed: {error}")
    cost["reference_core_s"] = core_seconds() - started

    # solver runs, the cases of each bus side by side
    started = core_seconds()
    buses = {}
    for case in cases:
        if case.name not in failures:
            buses.setdefault(coupled.bus_key(case, corner), []).append(case)
    runs = {case.name: {} for case in cases}
    cost["solver_runs"] = []
    for solver, form in [(solver, "table") for solver in SOLVERS] + [("mrtd", form) for form in laws]:
        for together in buses.values():
            names = [case.name for case in together]
            try:
                shared = coupled.solve_together(together, corner, solver, models_of, VICTIM, form)
            except (DriverError, SolverError, FigureError, ModelError) as error:
                for name in names:
                    failures.setdefault(name, f"{solver} {form}: {type(error).__name__}: {error}")
                continue
            cost["solver_runs"].append({"solver": solver, "form": form, "cases": names, "steps": shared.steps, "seconds": shared.seconds})
            for name in names:
                runs[name][solver if form == "table" else form] = shared

    for case in cases:
        if case.name in failures:
            continue
        try:
            waves = references[case.name]
            reference = {name: (wave.time, wave.far[VICTIM]) for name, wave in waves.items()}
            record = judge(
                case, corner, models_of[case.name], reference,
                {solver: runs[case.name][solver] for solver in SOLVERS},
                {form: runs[case.name][form] for form in laws},
            )
        except (FigureError, KeyError) as error:
            failures[case.name] = f"{type(error).__name__}: {error}"
            continue
        record["commit"] = commit() or "unknown"
        (records / f"{case.name}.json").write_text(json.dumps(record, indent=1))
        found[case.name] = record
    cost["solver_core_s"] = core_seconds() - started
    return found, failures, cost


def _environment() -> dict[str, str]:
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise XtalkError(f"{', '.join(missing)} not set; signoff runs this bench with its corner and header")
    return {name: os.environ[name] for name in ENVIRONMENT}


def corner(cases: list[CellBus], name: str, models: Path, build: Path, header: str | None, jobs: int,
           vdd: float | None = None, temperature: float | None = None, laws: tuple[str, ...] = ()) -> list[str]:
    """The bench at one corner: records and cost in build/xtalk/CORNER, and the lines to print."""
    started = core_seconds()
    records = build / "xtalk" / name
    found, failures, cost = run(cases, name, models, build, header, records, jobs, vdd, temperature, laws)
    (records / "cost.json").write_text(json.dumps({**cost, "commit": commit() or "unknown"}, indent=1))
    lines = [case_line(found[case.name]) for case in cases if case.name in found]
    for case in cases:
        if case.name in failures:
            lines.append(f"# {case.name}: {failures[case.name]}")
    print("\n".join(lines))
    lines = summary(cases, found, failures)
    lines.append(
        f"# core seconds: transistor level {cost['reference_core_s']:.1f}, solvers {cost['solver_core_s']:.1f},"
        f" all {core_seconds() - started:.1f}"
    )
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ubiety_pi.benches.xtalk", description=__doc__.splitlines()[0])
    parser.add_argument("--cases", type=Path, default=CASE_LIST)
    parser.add_argument("--models", type=Path, default=Path("drivers"), help="folder of the committed CORNER.json files")
    parser.add_argument("--build", type=Path, default=Path("build"), help="run cache, and records in xtalk/CORNER")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once; signoff runs every corner at once")
    arguments = parser.parse_args(argv)

    try:
        settings = _environment()
        cases = read_buses(arguments.cases)
        lines = corner(
            cases, settings["SIGNOFF_CORNER"], arguments.models, arguments.build, Path(settings["SIGNOFF_HEADER"]).read_text(),
            arguments.jobs, float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_TEMP"]),
        )
    except (XtalkError, CaseError, OSError) as error:
        print(f"xtalk: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
