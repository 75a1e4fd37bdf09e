"""reports/xtalk.md from the records that the xtalk bench writes to build/xtalk/CORNER, one per bus case.

Cases come in the order of the committed case list, corners in the specification's order. A
listed case without a record, a record missing a field, or records from different commits stop
the report.
"""

from __future__ import annotations

import json
import sys
from pathlib import Path

from ..lines.buses import CORNERS, SCENARIOS, CaseError, read_buses
from ..provenance import described
from .lines_report import fixed
from .records import walk

CASE_LIST = Path("tests/cases/xtalk/cases.list")
SOLVERS = ("mrtd", "fdtd")
SOLVER_NAMES = {"mrtd": "MRTD", "fdtd": "FDTD"}
GATED = ("in_phase", "out_phase")
SCENARIO_NAMES = {
    "functional_rise": "functional, aggressor rising",
    "functional_fall": "functional, aggressor falling",
    "in_phase_rise": "in-phase rising",
    "in_phase_fall": "in-phase falling",
    "out_phase_rise": "out-phase, victim rising",
    "out_phase_fall": "out-phase, victim falling",
    "quiet_rise": "quiet aggressor, victim rising",
    "quiet_fall": "quiet aggressor, victim falling",
}

PEAK = {"peak_v": float, "height_v": float, "peak_time_s": float}
DELAY = {"delay_s": float}
PEAK_ERRORS = {"peak_error_v": float, "peak_time_error_s": float}
DELAY_ERRORS = {"delay_error_s": float, "delay_share": float}


def _figures(peak, delay):
    return {scenario.name: peak if scenario.mode == "functional" else delay for scenario in SCENARIOS}


SOLVER_FIELDS = {
    "cells": int,
    "step_s": float,
    "steps": int,
    "seconds": float,
    "together": [str],
    "figures": _figures(PEAK, DELAY),
    "errors": _figures(PEAK_ERRORS, DELAY_ERRORS),
}
RECORD = {
    "case": str,
    "cell": str,
    "corner": str,
    "commit": str,
    "arc": {"related": str, "output": str, "side": {}, "sense": str},
    "reference": _figures(PEAK, DELAY),
    **{solver: SOLVER_FIELDS for solver in SOLVERS},
}
RUN = {"solver": str, "form": str, "cases": [str], "steps": int, "seconds": float}
COST = {"reference_core_s": float, "solver_core_s": float, "solver_runs": [RUN], "commit": str}


class ReportError(Exception):
    pass


def _read(path: Path, shape: dict) -> dict:
    if not path.exists():
        raise ReportError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON ({error})") from error
    walk(found, shape, str(path), ReportError)
    return found


def load(folder: Path, case_list: Path) -> tuple[list, dict, dict]:
    """The cases, their records per corner and each corner's cost."""
    try:
        cases = read_buses(case_list)
    except CaseError as error:
        raise ReportError(str(error)) from error
    records, costs = {}, {}
    for corner in CORNERS:
        for case in cases:
            record = _read(folder / corner / f"{case.name}.json", RECORD)
            if (record["case"], record["corner"]) != (case.name, corner):
                raise ReportError(f"{folder / corner / case.name}.json holds {record['case']} at {record['corner']}")
            records[case.name, corner] = record
        costs[corner] = _read(folder / corner / "cost.json", COST)
    commits = {record["commit"] for record in records.values()} | {cost["commit"] for cost in costs.values()}
    if len(commits) > 1:
        raise ReportError(f"the records come from different commits: {', '.join(sorted(commits))}")
    if commits == {"unknown"}:
        raise ReportError("the records name no commit, as the bench could not read it from git")
    return cases, records, costs


def _worst(records: list[dict], solver: str, modes: tuple[str, ...], key: str) -> tuple[float, str]:
    found = (-1.0, "")
    for record in records:
        for scenario in SCENARIOS:
            if scenario.mode in modes:
                value = abs(record[solver]["errors"][scenario.name][key])
                if value > found[0]:
                    found = (value, f"{record['case']} {SCENARIO_NAMES[scenario.name]}")
    return found


def _law_forms(records: dict) -> list[str]:
    """The law forms that every record holds; records that differ in them stop the report."""
    found = {tuple(sorted(record.get("laws", {}))) for record in records.values()}
    if len(found) > 1:
        raise ReportError(f"the records hold different forms of the law: {sorted(found)}")
    forms = list(found.pop())
    for (name, corner), record in records.items():
        for form in forms:
            walk(record["laws"][form], SOLVER_FIELDS, f"{name} at {corner}", ReportError, f"laws.{form}")
    return forms


def _arc_text(arc: dict) -> str:
    side = ", ".join(f"{pin}={level}" for pin, level in arc["side"].items())
    return f"{arc['related']}->{arc['output']}" + (f" ({side})" if side else "")


def render(folder: Path, case_list: Path, command: str) -> str:
    cases, records, costs = load(folder, case_list)
    commit = described(next(iter(records.values()))["commit"])
    first = cases[0]
    lines = [
        "# Crosstalk and coupled delay with the fitted drivers",
        "",
        f"Made by `{command}` at each corner and `make report-xtalk` at commit {commit}. The command runs the "
        "code of the bench `xtalk`, which `signoff run signoff/ubiety.toml` runs at every corner in CI, on our "
        "own model header, and MRTD with the fitted alpha-power laws beside it.",
        "",
        "Each bus is two equal lines of M2 at minimum width and spacing, each driven by the same library cell "
        f"through the same arc, through the V1 via of {fixed(first.via, 1)} Ohm (R_fixed of the MRTD paper's Eq. 14a), "
        f"and each ending in pin {first.load_pin} of {first.load_cell}, a capacitor of its capacitance in our Liberty. "
        "MRTD and FDTD drive the near end with the arc's fitted current-source chain and its C_m and C_d "
        "(drivers/CORNER.json). The reference is ngspice with the kit cells driving a ladder of "
        f"{first.ladder_segments} symmetric pi segments of the same line. The inputs ramp in "
        f"{fixed(first.ramp * 1e12, 1)} ps ({fixed(first.slew * 1e12, 1)} ps between 10 % and 90 %). "
        "The victim's peak is read in the functional scenarios, where its driver holds the rail. Delays run from "
        "the victim's input crossing 50 % to its far end crossing 50 %. The specification holds the MRTD peak "
        "within 10 mV and the in-phase and out-phase delays within 5 % or 2 ps, whichever is larger; the share "
        "of that bound is |error| / max(5 % of the reference, 2 ps).",
        "",
        "| case | cell | length (um) | tt arc | ss arc | ff arc |",
        "|---|---|---|---|---|---|",
    ]
    for case in cases:
        arcs = " | ".join(_arc_text(records[case.name, corner]["arc"]) for corner in CORNERS)
        lines.append(f"| {case.name} | {case.cell} | {fixed(case.length * 1e6, 0)} | {arcs} |")

    lines += [
        "",
        "## Worst per corner",
        "",
        "| corner | solver | peak error (mV) | case | delay share | case | peak time error (ps) | quiet-aggressor delay share |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        judged = [records[case.name, corner] for case in cases]
        for solver in SOLVERS:
            peak, peak_case = _worst(judged, solver, ("functional",), "peak_error_v")
            share, share_case = _worst(judged, solver, GATED, "delay_share")
            peak_time, _ = _worst(judged, solver, ("functional",), "peak_time_error_s")
            quiet, _ = _worst(judged, solver, ("quiet",), "delay_share")
            lines.append(
                f"| {corner} | {SOLVER_NAMES[solver]} | {fixed(peak * 1e3, 3)} | {peak_case} | {fixed(share, 3)} "
                f"| {share_case} | {fixed(peak_time * 1e12, 2)} | {fixed(quiet, 3)} |"
            )

    forms = _law_forms(records)
    if forms:
        lines += [
            "",
            "## The alpha-power law",
            "",
            "MRTD was also run with each stage's fitted alpha-power law, printed and smooth, in place of its "
            "current table, with the same C_m and C_d. These figures gate nothing, since no written model uses "
            "the law. Where the law misses the lumped-load check of the driver models, its cell and corner stand "
            "in `signoff/pending` under `drivers:law/`.",
            "",
            "| corner | law | peak error (mV) | case | delay share | case |",
            "|---|---|---|---|---|---|",
        ]
        for corner in CORNERS:
            judged = [records[case.name, corner] for case in cases]
            for form in forms:
                laws = [{"case": record["case"], form: record["laws"][form]} for record in judged]
                peak, peak_case = _worst(laws, form, ("functional",), "peak_error_v")
                share, share_case = _worst(laws, form, GATED, "delay_share")
                lines.append(
                    f"| {corner} | {form} | {fixed(peak * 1e3, 3)} | {peak_case} | {fixed(share, 3)} | {share_case} |"
                )

    lines += [
        "",
        "## Cost",
        "",
        "Time of each corner as the run measured it, where a transient found in the run cache costs nothing. "
        "Every case runs eight transistor-level transients, one per scenario. The solvers run the cases that "
        "share a line, via, input ramp and load side by side, each case's eight scenarios as modes of one run "
        "over the longest of their windows. The bench in CI runs the tables only, and the laws' runs are "
        "`make xtalk`'s.",
        "",
        "| corner | transistor-level runs | their core time (s) | solver runs, tables | their time (s) "
        "| MRTD steps | FDTD steps | solver runs, laws | their time (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        cost = costs[corner]
        tables = [run for run in cost["solver_runs"] if run["form"] == "table"]
        laws = [run for run in cost["solver_runs"] if run["form"] != "table"]
        steps = {solver: sum(run["steps"] for run in tables if run["solver"] == solver) for solver in SOLVERS}
        lines.append(
            f"| {corner} | {len(cases) * len(SCENARIOS)} | {fixed(cost['reference_core_s'], 0)} "
            f"| {len(tables)} | {fixed(sum(run['seconds'] for run in tables), 0)} | {steps['mrtd']} | {steps['fdtd']} "
            f"| {len(laws)} | {fixed(sum(run['seconds'] for run in laws), 0)} |"
        )

    for corner in CORNERS:
        lines += [
            "",
            f"## Buses at {corner}",
            "",
            "Peaks are the victim's far-end voltage at the vertex of the parabola through its extreme sample and "
            "their time runs from the aggressor's input crossing. Errors are the solver less ngspice.",
            "",
            "| case | scenario | figure | ngspice | MRTD | error | share | FDTD | error | share |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for case in cases:
            record = records[case.name, corner]
            for scenario in SCENARIOS:
                name = scenario.name
                rows = (
                    [("peak (mV)", "peak_v", "peak_error_v", 1e3, 2), ("peak time (ps)", "peak_time_s", "peak_time_error_s", 1e12, 2)]
                    if scenario.mode == "functional"
                    else [("delay (ps)", "delay_s", "delay_error_s", 1e12, 2)]
                )
                for label, field, error, scale, digits in rows:
                    cells = [case.name, SCENARIO_NAMES[name], label, fixed(record["reference"][name][field] * scale, digits)]
                    for solver in SOLVERS:
                        errors = record[solver]["errors"][name]
                        share = fixed(errors["delay_share"], 3) if "delay_share" in errors else ""
                        cells += [
                            fixed(record[solver]["figures"][name][field] * scale, digits),
                            fixed(errors[error] * scale, digits, signed=True),
                            share,
                        ]
                    lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(folder: Path, output: Path, case_list: Path = CASE_LIST, command: str = "ubiety-pi xtalk --laws printed smooth") -> int:
    try:
        text = render(folder, case_list, command)
    except ReportError as error:
        print(f"report-xtalk: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")
    return 0
