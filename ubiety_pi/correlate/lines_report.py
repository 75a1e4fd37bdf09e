"""reports/lines.md from the records that the lines bench writes to build/xtalk, one per bus case.

Cases come in the order of the committed case list. A listed case without a record, a record
missing a field, or records from different commits stop the report.
"""

from __future__ import annotations

import json
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from ..lines.cases import MODES, CaseError, read_list
from ..lines.xtalk import SOLVERS
from ..provenance import described
from .records import walk

CASE_LIST = Path("tests/cases/buses/cases.list")
MODAL_CASE = "paper"
SOLVER_NAMES = {"fdtd": "FDTD", "mrtd": "MRTD"}
LINE_NAMES = ("aggressor", "victim")
MODE_NAMES = {"functional": "functional", "in_phase": "in-phase", "out_phase": "out-phase"}

FIGURES = {"functional": {"peak_v": float, "peak_time_s": float}, "in_phase": {"delay_s": float}, "out_phase": {"delay_s": float}}
SOLVER_FIELDS = {
    "cells": int,
    "step_s": float,
    "steps": int,
    "seconds": float,
    "figures": FIGURES,
    "waveform_error_v": float,
    "worst_at": {"line": int, "mode": str, "time_s": float},
}
RECORD = {
    "case": str,
    "about": str,
    "commit": str,
    "ladder": {
        "modes": {
            mode: {"segments": [int], "changes_v": [float], "ratio": float, "richardson_v": float, "observed_richardson_v": float}
            for mode in MODES
        },
        "figures": FIGURES,
    },
    **{solver: SOLVER_FIELDS for solver in SOLVERS},
}
MODAL_RECORD = {**RECORD, "modal": {"ladder_difference_v": float, "figures": FIGURES}}

# label, mode, field, scale to the printed unit, decimals
FIGURE_ROWS = (
    ("functional peak (mV)", "functional", "peak_v", 1e3, 3),
    ("functional peak time (ps)", "functional", "peak_time_s", 1e12, 2),
    ("in-phase delay (ps)", "in_phase", "delay_s", 1e12, 2),
    ("out-phase delay (ps)", "out_phase", "delay_s", 1e12, 2),
)

# average errors against HSPICE in Section 4.1 of the MRTD paper, percent, MRTD then FDTD
PAPER_ERRORS = (
    ("functional peak voltage", 0.57, 1.68),
    ("functional peak time", 0.77, 1.31),
    ("in-phase delay", 2.18, 5.07),
    ("out-phase delay", 0.431, 1.48),
)


class ReportError(Exception):
    pass


def load(folder: Path, case_list: Path) -> list[dict]:
    try:
        cases = read_list(case_list)
    except CaseError as error:
        raise ReportError(str(error)) from error
    names = [case.name for case in cases]
    if MODAL_CASE not in names:
        raise ReportError(f"{case_list} does not list the {MODAL_CASE} case, which the modal comparison needs")

    records = []
    for name in names:
        path = folder / f"{name}.json"
        if not path.exists():
            raise ReportError(f"{path} is missing, and case {name} is on {case_list}")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ReportError(f"{path} is not JSON ({error})") from error
        walk(record, MODAL_RECORD if name == MODAL_CASE else RECORD, str(path), ReportError)
        if record["case"] != name:
            raise ReportError(f"{path} holds case {record['case']}, not {name}")
        for solver in SOLVERS:
            worst = record[solver]["worst_at"]
            if worst["line"] not in (0, 1) or worst["mode"] not in MODES:
                raise ReportError(f"{path}: {solver}.worst_at names line {worst['line']}, mode {worst['mode']!r}")
        records.append(record)
    return records


def commit_of(records: list[dict]) -> str:
    commits = {record["commit"] for record in records}
    if len(commits) > 1:
        named = ", ".join(f"{record['case']} at {record['commit']}" for record in records)
        raise ReportError(f"the records come from different commits: {named}")
    (commit,) = commits
    if commit == "unknown":
        raise ReportError("the records name no commit, as the bench could not read it from git")
    return described(commit)


def fixed(value: float, digits: int, signed: bool = False) -> str:
    # Round the shortest decimal form half up, so that 1.2345 prints as 1.235 and not as the
    # 1.234 its binary value would give, and print a rounded zero without a minus sign.
    rounded = Decimal(repr(value)).quantize(Decimal(1).scaleb(-digits), rounding=ROUND_HALF_UP)
    if rounded == 0:
        rounded = abs(rounded)
    return f"{rounded:{'+' if signed else ''}.{digits}f}"


def _figure_rows(record: dict) -> list[str]:
    rows = []
    ladder = record["ladder"]["figures"]
    for label, mode, field, scale, digits in FIGURE_ROWS:
        reference = ladder[mode][field]
        cells = [record["case"], label, fixed(reference * scale, digits)]
        for solver in SOLVERS:
            value = record[solver]["figures"][mode][field]
            cells += [fixed(value * scale, digits), fixed((value - reference) * scale, digits, signed=True)]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def render(folder: Path, case_list: Path) -> str:
    records = load(folder, case_list)
    commit = commit_of(records)
    solvers = [SOLVER_NAMES[solver] for solver in SOLVERS]

    lines = [
        "# Coupled lines against the ngspice ladder",
        "",
        "Made by `python -m ubiety_pi.benches.lines`, which `signoff run signoff/ubiety.toml` runs, "
        f"and `make report-lines` at commit {commit}.",
        "",
        "Each bus case is a pair of equal coupled lines with a linear driver and a load on each line. "
        "FDTD, and MRTD on the Daubechies D4 stencil, solve both lines in time, and ngspice solves a ladder "
        "of symmetric pi segments whose count is doubled until its far-end waveforms settle. "
        "Each solver is held to the converged ladder within 10 mV on the far-end waveform of both lines "
        "in every switching mode.",
        "",
        "| case | description |",
        "|---|---|",
    ]
    lines += [f"| {record['case']} | {record['about']} |" for record in records]

    # ladder convergence
    lines += [
        "",
        "## Ladder",
        "",
        "The last change is the largest far-end difference between the two finest ladders of a mode. "
        "Symmetric pi segments converge at second order on an RC line, where the changes fall by 4 a "
        "doubling and the finest ladder keeps about a third of the last change. Where the changes fall "
        "more slowly, the estimate at the ratio they show is the one to read.",
        "",
        "| case | mode | segments | last change (mV) | ratio | error at second order (mV) | error at the ratio shown (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in records:
        for mode in MODES:
            ladder = record["ladder"]["modes"][mode]
            segments = ", ".join(str(count) for count in ladder["segments"])
            lines.append(
                f"| {record['case']} | {MODE_NAMES[mode]} | {segments} | {fixed(ladder['changes_v'][-1] * 1e3, 3)} "
                f"| {fixed(ladder['ratio'], 2)} | {fixed(ladder['richardson_v'] * 1e3, 3)} "
                f"| {fixed(ladder['observed_richardson_v'] * 1e3, 3)} |"
            )

    # solver runs
    lines += [
        "",
        "## Solvers",
        "",
        "The worst error is the largest far-end difference from the ladder over both lines and every "
        "mode, given with the line, the mode and the time from the start of the run where it falls.",
        "",
        "| case | solver | cells | time step (fs) | steps | run time (s) | worst error (mV) | line | mode | at (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for record in records:
        for solver in SOLVERS:
            run = record[solver]
            worst = run["worst_at"]
            lines.append(
                f"| {record['case']} | {SOLVER_NAMES[solver]} | {run['cells']} | {fixed(run['step_s'] * 1e15, 2)} "
                f"| {run['steps']} | {fixed(run['seconds'], 2)} | {fixed(run['waveform_error_v'] * 1e3, 3)} "
                f"| {LINE_NAMES[worst['line']]} | {MODE_NAMES[worst['mode']]} | {fixed(worst['time_s'] * 1e12, 2)} |"
            )

    # victim figures
    lines += [
        "",
        "## Victim figures",
        "",
        "The peak is the vertex of the parabola through the extremal sample and its two neighbours, and its "
        "time runs from the aggressor's source 50 % crossing. Each delay runs from the victim's source 50 % "
        "crossing to its far end's. Each solver's value is followed by its difference from the ladder.",
        "",
        "| case | figure | ladder | " + " | ".join(f"{name} | {name} − ladder" for name in solvers) + " |",
        "|---|---|---|" + "---|---|" * len(solvers),
    ]
    for record in records:
        lines += _figure_rows(record)

    # modal solution of the paper case
    paper = next(record for record in records if record["case"] == MODAL_CASE)
    modal = paper["modal"]
    lines += [
        "",
        "## Paper case",
        "",
        f"The exact modal solution of the {MODAL_CASE} case, from its even and odd modes, is within "
        f"{fixed(modal['ladder_difference_v'] * 1e3, 3)} mV of the ladder on both far ends in every mode.",
        "",
        "| figure | ladder | modal | modal − ladder |",
        "|---|---|---|---|",
    ]
    for label, mode, field, scale, digits in FIGURE_ROWS:
        reference, value = paper["ladder"]["figures"][mode][field], modal["figures"][mode][field]
        lines.append(
            f"| {label} | {fixed(reference * scale, digits)} | {fixed(value * scale, digits)} "
            f"| {fixed((value - reference) * scale, digits, signed=True)} |"
        )
    lines += [
        "",
        "The MRTD paper (Section 4.1) reports the average errors below for its own solvers against HSPICE "
        "with CMOS drivers. They are printed for comparison only and are not pass marks here. They are "
        "paired with their figures as the section's text pairs them. The captions of its Tables 3 and 4 "
        "name the peak voltage and its timing the other way round.",
        "",
        "| figure | MRTD | FDTD |",
        "|---|---|---|",
    ]
    lines += [f"| {label} | {mrtd} % | {fdtd} % |" for label, mrtd, fdtd in PAPER_ERRORS]

    lines += [
        "",
        "## Notes",
        "",
        "The kit gives no inductance. For the ASAP7 cases it comes from closed-form partial inductances "
        "at an assumed metal thickness and height over the return plane, as each case's description says.",
        "",
        "Resistance is taken from setRC.tcl, whose M2 value is 1.56 times the resistance in the kit's own "
        "rcx_patterns.rules.",
        "",
        "The case generator chose each solver's cell count from its accuracy against the ladder.",
    ]
    return "\n".join(lines) + "\n"


def main(folder: Path, output: Path, case_list: Path = CASE_LIST) -> int:
    try:
        text = render(folder, case_list)
    except ReportError as error:
        print(f"report-lines: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")
    return 0
