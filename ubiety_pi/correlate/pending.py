"""Refuses a pending list that would hide an accuracy miss.

signoff turns a failing item that stands on signoff/pending into OPEN and exits 0, so an accuracy
figure on that list would let a miss through CI. We read the list as signoff does, keep the
project's own plan rows apart, and fail on any row whose key could cover a delay, slew, kit median,
reference or spec figure, and on any row or file that cannot be read.
"""

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

PROJECT_PREFIXES = ("plan:", "drivers:")
CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
WILDCARDS = "*?["
KIT_MEDIAN = "kit_median_error"
NOT_TIMING = re.compile(r"capacitance|leakage|energy|power")
TIMING = re.compile(r"delay|slew|transition|cell_rise|cell_fall")


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def own(self) -> bool:
        return self.key.startswith(PROJECT_PREFIXES)


@dataclass
class Configuration:
    family: str
    names: set[str]
    goals: list[dict]


def read_pending(path: Path) -> tuple[list[Row], list[str]]:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        return [], [f"{path}: cannot be read ({getattr(error, 'strerror', None) or error}), so the list is unchecked"]

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(maxsplit=1)
        rows.append(Row(number, key, reason[0] if reason else ""))
    return rows, []


def project_root(start: Path) -> Path:
    for folder in [start, *start.parents]:
        if (folder / "pyproject.toml").is_file():
            return folder
    return Path.cwd()


def merge(into: dict, part: dict, where: str) -> None:
    for key, value in part.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, where)
        elif into[key] != value:
            raise ValueError(f"{where} sets {key} again, and an included file cannot override another")


def read_toml(path: Path, root: Path, seen: set[Path]) -> dict:
    path = path.resolve()
    if path in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path)
    with path.open("rb") as file:
        data = tomllib.load(file)

    # included parts add up
    includes = data.pop("include", [])
    merged: dict = {}
    for include in [includes] if isinstance(includes, str) else includes:
        merge(merged, read_toml(root / include, root, seen), str(root / include))
    merge(merged, data, str(path))
    return merged


def read_configuration(path: Path) -> Configuration:
    path = Path(path)
    data = read_toml(path, project_root(path.resolve().parent), set())
    if data.get("kind", "models") != "models":
        raise ValueError(f"{path} is of kind {data['kind']}, and this check knows the checks of kind models only")

    names = {path.stem}
    if "name" in data:
        name = data["name"]
        variables = data.get("vars", {})
        for variable in sorted(variables, key=len, reverse=True):
            value = variables[variable]
            name = name.replace(f"${{{variable}}}", str(value)).replace(f"${variable}", str(value))
        names.add(name)
    return Configuration(path.stem, names, data.get("goal", []))


def literal_head(pattern: str) -> str:
    return re.split(r"[*?\[]", pattern, maxsplit=1)[0]


def may_start_with(pattern: str, text: str) -> bool:
    if not any(character in pattern for character in WILDCARDS):
        return pattern.startswith(text)
    head = literal_head(pattern)
    return head.startswith(text) or text.startswith(head)


def names_configuration(name: str, configuration: Configuration | None) -> bool:
    # signoff reads NAME-VARIANT as a narrowed NAME, so ubiety-anything is one of its keys, not ours.
    if configuration is None:
        return True
    if any(fnmatchcase(known, name) for known in configuration.names):
        return True
    return may_start_with(name, configuration.family + "-")


def timing_arc(item: str | None) -> bool:
    if item is None:
        return True
    last = item.rsplit("/", 1)[-1]
    if any(character in last for character in WILDCARDS):
        return True
    return TIMING.search(item) is not None or NOT_TIMING.search(last) is None


def kit_median_goal(item: str | None, configuration: Configuration | None) -> bool:
    if item is None or may_start_with(item, KIT_MEDIAN):
        return True
    if configuration is None:
        return False
    for goal in configuration.goals:
        figure = str(goal.get("figure", ""))
        if fnmatchcase(figure, item) and (figure.startswith(KIT_MEDIAN) or KIT_MEDIAN in str(goal.get("value", ""))):
            return True
    return False


def accuracy(check: str, item: str | None, configuration: Configuration | None) -> str | None:
    if check == "arcs" and timing_arc(item):
        return "an arcs delay or slew figure"
    if check == "reference":
        return "the reference median"
    # signoff takes no extra key in [[spec]], so no row can be marked as other than accuracy.
    if check == "spec":
        return "a spec row"
    if check == "goals" and kit_median_goal(item, configuration):
        return "a kit median goal"
    return None


def review_row(row: Row, configuration: Configuration | None) -> list[str]:
    where = f"line {row.line}: {row.key}"
    if not row.reason:
        return [f"{where} has no reason"]
    if row.own:
        if row.key.partition(":")[2]:
            return []
        return [f"{where} names no part after its prefix"]

    # signoff key
    parts = row.key.split(":", 2)
    if len(parts) < 2 or not all(parts):
        return [f"{where} is neither NAME:CHECK[:ITEM] nor a project key ({', '.join(PROJECT_PREFIXES)})"]
    name, check = parts[0], parts[1]
    item = parts[2] if len(parts) == 3 else None

    if not names_configuration(name, configuration):
        return [f"{where} names neither this configuration ({configuration.family}) nor a project key"]
    checks = [known for known in CHECKS if fnmatchcase(known, check)]
    if not checks:
        return [f"{where}: signoff has no check {check} for kind models"]

    figures = [figure for known in checks if (figure := accuracy(known, item, configuration))]
    if not figures:
        return []
    tool = " It is refused as a tool: row too." if row.reason.startswith("tool:") else ""
    return [
        f"{where} covers {figures[0]}, and signoff would report its miss as OPEN."
        f" Leave the failing cell, arc or corner out of the library and list that instead.{tool}"
    ]


def review(pending_path: Path, config_path: Path | None = None) -> tuple[list[Row], list[str]]:
    rows, problems = read_pending(Path(pending_path))
    if problems:
        return rows, problems

    configuration = None
    if config_path is not None:
        try:
            configuration = read_configuration(Path(config_path))
        except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
            return rows, [f"{config_path}: cannot be read ({error})"]

    # rows against the configuration
    seen: dict[str, int] = {}
    for row in rows:
        if row.key in seen:
            problems.append(f"line {row.line}: {row.key} is listed again (first on line {seen[row.key]})")
        seen.setdefault(row.key, row.line)
        problems += review_row(row, configuration)
    return rows, problems


def check(pending_path: Path, config_path: Path | None = None) -> list[str]:
    return review(pending_path, config_path)[1]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="ubiety-pi pending", description="print signoff/pending and fail if it holds an accuracy figure"
    )
    parser.add_argument("pending", nargs="?", default="signoff/pending")
    parser.add_argument("configuration", nargs="?", default=None, help="signoff configuration, e.g. signoff/ubiety.toml")
    arguments = parser.parse_args(argv)

    rows, problems = review(Path(arguments.pending), arguments.configuration and Path(arguments.configuration))

    # list for the CI log
    width = max((len(row.key) for row in rows), default=0) + 2
    for row in rows:
        print(f"{row.key:<{width}}{row.reason}")
    if problems:
        for problem in problems:
            print(f"pending: {problem}", file=sys.stderr)
        return 1
    print(f"pending: {len(rows)} rows, no accuracy figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
