"""The committed driver models, drivers/CORNER.json, and the comparison of a rebuilt sample with them.

A corner file holds, per cell, every arc as written or left out with its worst lumped-load point,
its worst review point where review points ran, the written arcs' chains and capacitance
matrices, and the coarse stage tables they use with the laws fitted beside them. Fine sweeps and
point lists stay in the build records.
"""

from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from .gate import LEFT_OUT, WRITTEN, arc_name, describe, law_key, pending_key, worst_point
from .library import ModelError, read_corner

LAW_FORMS = ("printed", "smooth")
DEVICES = ("nmos", "pmos")
ABOUT = "Driver models written by `ubiety-pi drivers --models` from its records; regenerate with `make run`, do not edit."

# The tolerances of a rebuilt sample against the committed one. On this machine a rebuild on two
# cores from an empty cache matched one on six cores in every digit, so the tolerances only
# leave room for another host's floating point. Each is a tenth of what the check resolves, so
# that nothing CI lets through moves a delay measurably. A table's current is held to a tenth of
# its own interpolation limit (0.1 % of the on-current).
CURRENT_SHARE = 1e-4
# Capacitances, as a share of the largest entry of the arc's matrix
CAPACITANCE_SHARE = 1e-4
# Each law parameter, relatively; a least-squares fit can end a few ulps apart when the
# summation order of the linear algebra changes
LAW_SHARE = 1e-3
# A worst share of the bound, absolutely
SHARE_DIFFERENCE = 1e-3
# The table's gate and output levels in V; ngspice steps them, so they differ by rounding only
AXIS_VOLTS = 1e-9


def _table(record: dict) -> dict:
    return {
        "net": record["net"],
        "gate": record["gate"],
        "held": record["held"],
        "coarse": record["coarse"],
        "on_current": record["on_current"],
        "interpolation_error_pct": record["interpolation_error_pct"],
        "current": record["current"],
        "laws": {form: {device: {"model": record["laws"][form][device]["model"]} for device in DEVICES} for form in LAW_FORMS},
    }


def cell_model(record: dict) -> dict:
    """The committed entry of one cell at one corner from its build record."""
    written = [arc for arc in record["arcs"] if arc["status"] == WRITTEN]
    used = sorted({index for arc in written for stage in arc["chain"] for index in stage["tables"].values()})
    position = {old: new for new, old in enumerate(used)}
    arcs = []
    for arc in record["arcs"]:
        entry = {key: arc[key] for key in ("related", "output", "side", "side_label", "sense", "status", "worst")}
        if arc["status"] == WRITTEN:
            entry["chain"] = [
                {**stage, "tables": {edge: position[index] for edge, index in stage["tables"].items()}} for stage in arc["chain"]
            ]
            entry["capacitance"] = {"nets": arc["capacitance"]["nets"], "matrix": arc["capacitance"]["matrix"]}
            entry["gate"] = arc["gate"]["worst"]
        if "review" in arc:
            entry["review"] = arc["review"]["worst"]
        laws = {form: worst_point(arc["lumped"][form]) for form in LAW_FORMS if form in arc["lumped"]}
        if laws:
            entry["law"] = laws
        arcs.append(entry)
    return {
        "cell": record["cell"],
        "corner": record["corner"],
        "vdd": record["vdd"],
        "temperature": record["temperature"],
        "units": record["units"],
        "tables": [_table(record["tables"][index]) for index in used],
        "arcs": arcs,
    }


def corner_file(corner: str, records: list[dict], command: str, commit: str | None) -> dict:
    cells = {}
    for record in records:
        if record["corner"] != corner:
            raise ModelError(f"{record['cell']}'s record is of corner {record['corner']}, not {corner}")
        cells[record["cell"]] = cell_model(record)
    return {"about": ABOUT, "command": command, "commit": commit or "unknown", "corner": corner, "cells": cells}


def write_corner(path: Path, content: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content, separators=(",", ":")) + "\n")


class Differences:
    """Where a rebuilt corner file parts from the committed one, by path."""

    def __init__(self):
        self.found: list[str] = []

    def note(self, where: str, text: str) -> None:
        self.found.append(f"{where}: {text}")

    def same(self, where: str, built, committed) -> bool:
        if built != committed:
            self.note(where, f"rebuilt {built!r}, committed {committed!r}")
            return False
        return True

    def close(self, where: str, built: list, committed: list, scale: float, share: float) -> None:
        built, committed = _flat(built), _flat(committed)
        if not self.same(f"{where} length", len(built), len(committed)):
            return
        worst, at = 0.0, None
        for index, (new, old) in enumerate(zip(built, committed)):
            if not (math.isfinite(new) and math.isfinite(old)):
                self.note(f"{where}[{index}]", f"rebuilt {new}, committed {old}")
                return
            difference = abs(new - old) / scale if scale > 0 else abs(new - old)
            if difference > worst:
                worst, at = difference, index
        if worst > share:
            self.note(f"{where}[{at}]", f"rebuilt {built[at]!r}, committed {committed[at]!r}, {worst:.3g} of the scale against {share:g}")

    def relative(self, where: str, built: float, committed: float, share: float) -> None:
        scale = max(abs(built), abs(committed))
        if not (math.isfinite(built) and math.isfinite(committed)) or (scale > 0 and abs(built - committed) / scale > share):
            self.note(where, f"rebuilt {built!r}, committed {committed!r}, beyond {share:g} of either")


def _flat(values) -> list[float]:
    if isinstance(values, (list, tuple)):
        return [item for value in values for item in _flat(value)]
    return [float(values)]


def _arc_key(arc: dict) -> str:
    side = " ".join(f"{pin}={level}" for pin, level in arc["side"].items())
    return f"{arc['related']}->{arc['output']}" + (f" {side}" if side else "")


def _compare_table(found: Differences, where: str, built: dict, committed: dict) -> None:
    for key in ("net", "gate", "held", "coarse"):
        found.same(f"{where} {key}", built[key], committed[key])
    scale = abs(committed["on_current"])
    found.relative(f"{where} on_current", built["on_current"], committed["on_current"], CURRENT_SHARE)
    for axis in ("gate", "output"):
        found.close(f"{where} current.{axis}", built["current"][axis], committed["current"][axis], 1.0, AXIS_VOLTS)
    found.close(f"{where} current.current", built["current"]["current"], committed["current"]["current"], scale, CURRENT_SHARE)
    for form in LAW_FORMS:
        for device in DEVICES:
            new, old = built["laws"][form][device]["model"], committed["laws"][form][device]["model"]
            if found.same(f"{where} {form} {device} parameters", sorted(new), sorted(old)):
                for name, value in old.items():
                    if isinstance(value, str):
                        found.same(f"{where} {form} {device} {name}", new[name], value)
                    else:
                        found.relative(f"{where} {form} {device} {name}", new[name], value, LAW_SHARE)


def _compare_arc(found: Differences, where: str, built: dict, committed: dict) -> None:
    if not found.same(f"{where} status", built["status"], committed["status"]):
        return
    found.close(f"{where} worst share", built["worst"]["share"], committed["worst"]["share"], 1.0, SHARE_DIFFERENCE)
    if found.same(f"{where} review run", "review" in built, "review" in committed) and "review" in committed:
        found.close(f"{where} review share", built["review"]["share"], committed["review"]["share"], 1.0, SHARE_DIFFERENCE)
    if committed["status"] == LEFT_OUT:
        return
    found.same(f"{where} chain", built["chain"], committed["chain"])
    found.same(f"{where} capacitance nets", built["capacitance"]["nets"], committed["capacitance"]["nets"])
    scale = max(abs(value) for value in _flat(committed["capacitance"]["matrix"]))
    found.close(f"{where} capacitance", built["capacitance"]["matrix"], committed["capacitance"]["matrix"], scale, CAPACITANCE_SHARE)
    found.close(f"{where} gate share", built["gate"]["share"], committed["gate"]["share"], 1.0, SHARE_DIFFERENCE)


def compare_corner(built: dict, committed: dict) -> list[str]:
    """Every difference of a rebuilt corner file from the committed one beyond the tolerances."""
    found = Differences()
    corner = committed["corner"]
    found.same(f"{corner} cells", sorted(built["cells"]), sorted(committed["cells"]))
    for cell in sorted(set(built["cells"]) & set(committed["cells"])):
        new, old = built["cells"][cell], committed["cells"][cell]
        where = f"{corner} {cell}"
        try:
            for key in ("vdd", "temperature", "units"):
                found.same(f"{where} {key}", new[key], old[key])
            arcs_new = {_arc_key(arc): arc for arc in new["arcs"]}
            arcs_old = {_arc_key(arc): arc for arc in old["arcs"]}
            if found.same(f"{where} arcs", sorted(arcs_new), sorted(arcs_old)):
                for key, arc in arcs_old.items():
                    _compare_arc(found, f"{where} {key}", arcs_new[key], arc)
            if found.same(f"{where} tables", len(new["tables"]), len(old["tables"])):
                for index, (table_new, table_old) in enumerate(zip(new["tables"], old["tables"])):
                    _compare_table(found, f"{where} table {index}", table_new, table_old)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            found.note(where, f"cannot be compared ({type(error).__name__}: {error})")
    return found.found


def compare_folders(built: Path, committed: Path, corners: list[str]) -> list[str]:
    """Differences of every corner; a missing or garbled file is a difference too."""
    differences = []
    for corner in corners:
        try:
            new = read_corner(Path(built) / f"{corner}.json", corner)
            old = read_corner(Path(committed) / f"{corner}.json", corner)
        except ModelError as error:
            differences.append(str(error))
            continue
        differences += compare_corner(new, old)
    return differences


def main(built: Path, committed: Path, corners: list[str]) -> int:
    differences = compare_folders(built, committed, corners)
    for difference in differences:
        print(f"drivers: {difference}", file=sys.stderr)
    if differences:
        print(f"drivers: the rebuilt sample in {built} differs from {committed} in {len(differences)} places", file=sys.stderr)
        return 1
    print(f"drivers: the rebuilt sample agrees with {committed} at {', '.join(corners)} within the tolerances")
    return 0



BLOCK_START = "# Driver arcs left out, and the alpha-power law's misses per cell and corner"
BLOCK_END = "# End of the driver rows"
BLOCK_NOTE = (
    "# Written by `ubiety-pi pending-drivers` from drivers/CORNER.json; `make drivers` rewrites them.\n"
    "# The law gates nothing, since no written model uses it."
)


def _law_reason(cell: dict) -> str | None:
    parts, missed = [], False
    for form in LAW_FORMS:
        judged = [(arc, arc["law"][form]) for arc in cell["arcs"] if form in arc.get("law", {})]
        if not judged:
            continue
        arc, worst = max(judged, key=lambda item: item[1]["share"])
        within = sum(item[1]["within"] for item in judged)
        points = sum(item[1]["points"] for item in judged)
        missed = missed or worst["share"] > 1.0
        parts.append(f"{form} {worst['share']:.2f}, {within} of {points} points within ({arc_name(arc)}, {describe(worst)})")
    if not missed:
        return None
    return "Measured miss of the alpha-power law in the chain into a lumped load, worst share of the bound: " + "; ".join(parts) + "."


def pending_rows(files: list[dict]) -> list[tuple[str, str]]:
    """A row for each left-out arc, and one for each cell and corner where the law misses."""
    rows = []
    for content in files:
        commit = content.get("commit", "unknown")
        for cell, entry in content["cells"].items():
            for arc in entry["arcs"]:
                if arc["status"] == LEFT_OUT:
                    worst = arc["worst"]
                    rows.append(
                        (
                            pending_key(cell, content["corner"], arc),
                            f"Left out: its table-current chain misses the lumped-load check by {worst['share']:.2f} of "
                            f"the bound ({describe(worst)}), {worst['within']} of {worst['points']} points within, at {commit}.",
                        )
                    )
            law = _law_reason(entry)
            if law:
                rows.append((law_key(cell, content["corner"]), law))
    return rows


def rewrite_pending(text: str, rows: list[tuple[str, str]]) -> str:
    """signoff/pending with its block of driver rows replaced, or added at the end."""
    width = max([48, *(len(key) + 2 for key, _ in rows)])
    block = "\n".join([BLOCK_START, BLOCK_NOTE, *(f"{key:<{width}}{reason}" for key, reason in rows), BLOCK_END])
    lines = text.splitlines()
    if BLOCK_START in lines:
        start = lines.index(BLOCK_START)
        if BLOCK_END not in lines[start:]:
            raise ModelError(f"signoff/pending has '{BLOCK_START}' and no '{BLOCK_END}' after it")
        end = lines.index(BLOCK_END, start)
        return "\n".join([*lines[:start], block, *lines[end + 1 :]]) + "\n"
    return text.rstrip("\n") + "\n\n" + block + "\n"


def write_pending(models: Path, pending: Path, corners: list[str]) -> int:
    files = [read_corner(Path(models) / f"{corner}.json", corner) for corner in corners]
    rows = pending_rows(files)
    pending.write_text(rewrite_pending(pending.read_text(), rows))
    print(f"wrote {len(rows)} driver rows into {pending}")
    return 0
