"""reports/liberty.md from the report.json and reference tables of a signoff run.

Per cell and corner it gives the median error against the kit's tables and the worst delay or
slew error that signoff's arcs check measured on and between grid points. Any missing section,
item or field stops the report.
"""

from __future__ import annotations

import csv
import json
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..characterise.cell import STEPS_PER_WINDOW
from ..characterise.tables import BOUND_PERCENT, BOUND_PS, allowed_error
from ..provenance import commit, described

ARC_ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<quantity>delay|slew)/(?P<arc>[^/]+)/(?P<edge>rise|fall)(?P<between>/between)?$")
CORNER_ORDER = {"tt": 0, "ss": 1, "ff": 2}

# The reference tables hold six significant digits, so a median taken from them can differ
# from signoff's own by about 1e-4 percentage points (0.00014 at ff on the six-cell library).
# A misread table moves it by far more.
MEDIAN_AGREEMENT_PCT = 1e-3


class ReportError(Exception):
    pass


@dataclass
class ArcError:
    item: str
    table_ps: float
    ngspice_ps: float

    @property
    def error_ps(self) -> float:
        return self.table_ps - self.ngspice_ps

    @property
    def error_pct(self) -> float:
        return 100.0 * self.error_ps / self.ngspice_ps

    @property
    def share_of_bound(self) -> float:
        """Error as a share of the specification's bound, 5 % or 2 ps, whichever is looser."""
        return abs(self.error_ps) / allowed_error(self.ngspice_ps, BOUND_PERCENT, BOUND_PS)


def _load(path: Path) -> dict:
    if not path.exists():
        raise ReportError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON ({error})") from error
    for section in ("verdict", "figures", "checks"):
        if section not in report:
            raise ReportError(f"{path} has no {section}")
    for check in ("arcs", "reference"):
        if check not in report["checks"] or "items" not in report["checks"][check]:
            raise ReportError(f"{path} has no {check} items")
    return report


def arc_errors(report: dict) -> dict[tuple[str, str, bool], list[ArcError]]:
    """Delay and slew items of the arcs check by (cell, corner, between points)."""
    found: dict[tuple[str, str, bool], list[ArcError]] = {}
    for item in report["checks"]["arcs"]["items"]:
        match = ARC_ITEM.match(item.get("name", ""))
        if not match:
            continue
        if "table_ps" not in item or not item.get("ngspice_ps"):
            raise ReportError(f"arcs item {item['name']} has no table_ps or ngspice_ps")
        simulated = item["ngspice_ps"]
        simulated = simulated if isinstance(simulated, list) else [simulated]
        # signoff gives the range over the side states that the group allows, and the table must
        # hold the slowest of them
        slowest = max(float(value) for value in simulated)
        key = (match["cell"], match["corner"], bool(match["between"]))
        found.setdefault(key, []).append(ArcError(item["name"], float(item["table_ps"]), slowest))
    if not found:
        raise ReportError("the arcs check has no delay or slew item")
    return found


def kit_medians(folder: Path, corners: list[str]) -> dict[tuple[str, str], tuple[float, int]]:
    """Median of |own - kit| / kit in percent, per cell and corner, from signoff's reference tables."""
    medians = {}
    for corner in corners:
        path = folder / "models" / f"reference.{corner}.csv"
        if not path.exists():
            raise ReportError(f"{path} is missing")
        errors: dict[str, list[float]] = {}
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        if not rows or not {"cell", "own_ps", "kit_ps"} <= set(rows[0]):
            raise ReportError(f"{path} has no cell, own_ps and kit_ps columns")
        for row in rows:
            # setup and hold rows are not part of the delay and slew median
            if str(row.get("table", "")).endswith("_constraint"):
                continue
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError) as error:
                raise ReportError(f"{path}: unreadable row {row}") from error
            if kit == 0:
                raise ReportError(f"{path}: kit value 0 in row {row}, no relative error")
            errors.setdefault(row["cell"], []).append(100.0 * abs(own - kit) / abs(kit))
        for cell, values in errors.items():
            medians[(cell, corner)] = (statistics.median(values), len(values))
        if not errors:
            raise ReportError(f"{path} has no delay or slew rows")
        every = [v for values in errors.values() for v in values]
        medians[("*", corner)] = (statistics.median(every), len(every))
    return medians


def _commit(root: Path) -> str:
    found = commit(root)
    if found is None:
        raise ReportError("the commit cannot be read with git")
    return described(found)


def _worst(errors: list[ArcError]) -> str:
    worst = max(errors, key=lambda e: e.share_of_bound)
    return f"{worst.error_pct:+.2f} % ({worst.error_ps:+.2f} ps)"


def step_study(path: Path, in_use: str) -> list[str]:
    """The section on the transition decks' time step, from the record of scripts/step_study.py."""
    if not path.exists():
        raise ReportError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
        baseline = next(rule for rule in record["rules"] if rule["rule"] == "stop/1000")
        rows = [
            (
                rule["rule"],
                float(rule["core_seconds_per_point"]),
                float(rule["share"]),
                rule["point"],
                rule["quantity"],
                float(rule["error_ps"]),
                int(rule["over"]),
            )
            for rule in record["rules"]
        ]
        bound, points, reference = record["bound"], int(record["points"]), record["reference"]
        reference_cost = float(record["reference_core_seconds_per_point"])
    except (ValueError, KeyError, TypeError, StopIteration) as error:
        raise ReportError(f"{path}: not a step study record ({error!r})") from error
    if in_use not in {row[0] for row in rows}:
        raise ReportError(f"{path} does not hold the rule in use, {in_use}")
    made = record.get("commit") or "an unknown commit"
    lines = [
        "",
        "## Time step of the transition decks",
        "",
        f"`scripts/step_study.py` at commit {described(made)} ran {points} points under each rule and under "
        f"{reference}: the first arc of each output of every cell, at the smallest and largest input slew and "
        "load of the kit's grid, both input edges, at every corner. A rule passes where every delay and slew "
        f"is within {bound['percent']:g} % or {bound['ps']:g} ps, whichever is larger, of {reference}. The share "
        "is the worst error over that allowance, and the count is of delays and slews beyond it. The transition "
        f"decks use {in_use}. The rules took turns on each cell and corner of one run, and {reference} took "
        f"{reference_cost:.3f} core-seconds per point.",
        "",
        "| rule | core-s per point | cost against stop/1000 | worst share | beyond | at | error |",
        "|---|---|---|---|---|---|---|",
    ]
    for rule, cost, share, point, quantity, error, over in rows:
        ratio = cost / float(baseline["core_seconds_per_point"])
        lines.append(
            f"| {rule} | {cost:.3f} | {ratio:.2f} | {share:.2f} | {over} | {point} {quantity} | {error:+.4f} ps |"
        )
    return lines


def render(report_path: Path, commit: str, steps: Path | None = None) -> str:
    report = _load(report_path)
    errors = arc_errors(report)
    corners = sorted({corner for _, corner, _ in errors}, key=lambda c: (CORNER_ORDER.get(c, len(CORNER_ORDER)), c))
    medians = kit_medians(report_path.parent, corners)
    for corner in corners:
        name = f"kit_median_error_{corner}_plain_pct"
        if name not in report["figures"]:
            raise ReportError(f"{report_path} has no figure {name}")
        ours = medians[("*", corner)][0]
        if abs(ours - report["figures"][name]) > MEDIAN_AGREEMENT_PCT:
            raise ReportError(f"the median of reference.{corner}.csv is {ours}, signoff's {name} is {report['figures'][name]}")

    lines = [
        "# Liberty against ngspice and the kit",
        "",
        f"Made by `signoff run signoff/ubiety.toml` and `make report` at commit {commit}, "
        f"signoff {report.get('version', 'unknown')}, verdict {report['verdict']}.",
        "",
        "The kit median is the median relative error of our delay and slew tables against the kit's "
        "at the kit's grid points. The arc errors are signoff's own ngspice runs against our tables, at "
        "the grid point and the point between grid points that signoff chose for each arc and edge; each "
        "is the item with the largest share of the bound of 5 % or 2 ps, taken against the slowest side state "
        "that signoff simulated for the group.",
        "",
        "| corner | kit median error, all cells | entries |",
        "|---|---|---|",
    ]
    for corner in corners:
        value, count = medians[("*", corner)]
        lines.append(f"| {corner} | {value:.2f} % | {count} |")
    lines += [
        "",
        "| cell | corner | kit median error | worst on grid | worst between points |",
        "|---|---|---|---|---|",
    ]
    cells = sorted({cell for cell, _, _ in errors})
    for cell in cells:
        for corner in corners:
            if (cell, corner, False) not in errors or (cell, corner, True) not in errors:
                raise ReportError(f"{cell} at {corner} lacks on-grid or between-point arc items")
            if (cell, corner) not in medians:
                raise ReportError(f"{cell} at {corner} has no reference entries")
            median = medians[(cell, corner)][0]
            lines.append(
                f"| {cell} | {corner} | {median:.2f} % | {_worst(errors[(cell, corner, False)])} "
                f"| {_worst(errors[(cell, corner, True)])} |"
            )
    if steps is not None:
        lines += step_study(steps, f"stop/{STEPS_PER_WINDOW}")
    return "\n".join(lines) + "\n"


def main(report_path: Path, output: Path, steps: Path) -> int:
    text = render(report_path, _commit(Path.cwd()), steps)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output}")
    return 0
