"""Bus cases: the YAML files of tests/cases/buses, written by tests/cases/make_cases.py."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from .parameters import CoupledLine, ParameterError

MODES = ("functional", "in_phase", "out_phase")
LINE_KEYS = (
    "resistance_ohm_per_m",
    "self_inductance_h_per_m",
    "mutual_inductance_h_per_m",
    "ground_capacitance_f_per_m",
    "coupling_capacitance_f_per_m",
)
DRIVER_KEYS = ("resistance_ohm", "vdd_v", "transition_s", "start_s")


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class BusCase:
    name: str
    about: str
    length: float
    resistance: float
    self_inductance: float
    mutual_inductance: float
    ground: float
    coupling: float
    driver_resistance: float
    vdd: float
    transition: float
    start: float
    load: float
    window: float
    mrtd_cells: int
    fdtd_cells: int
    ladder_segments: int

    @property
    def line(self) -> CoupledLine:
        return CoupledLine.symmetric(
            self.length, self.resistance, self.self_inductance, self.mutual_inductance, self.ground, self.coupling
        )

    def levels(self, mode: str, victim: int = 1) -> np.ndarray:
        """Start and end level of each line's source, [line][start, end].

        The aggressor rises in every mode. The victim is held low (functional), rises with it
        (in-phase) or falls from the rail (out-phase).
        """
        victim_levels = {"functional": (0.0, 0.0), "in_phase": (0.0, self.vdd), "out_phase": (self.vdd, 0.0)}
        if mode not in victim_levels:
            raise CaseError(f"switching mode {mode!r} is not one of {', '.join(MODES)}")
        if victim not in (0, 1):
            raise CaseError(f"victim line {victim} is not 0 or 1")
        levels = np.array([[0.0, self.vdd], [0.0, self.vdd]])
        levels[victim] = victim_levels[mode]
        return levels


def _positive(data: dict, key: str, where: str) -> float:
    if key not in data:
        raise CaseError(f"{where}: {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{where}: {key} = {value!r} is not a number")
    if not value > 0 or not np.isfinite(value):
        raise CaseError(f"{where}: {key} = {value!r} is not positive")
    return float(value)


def _count(data: dict, key: str, where: str) -> int:
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CaseError(f"{where}: {key} = {value!r} is not a positive whole number")
    return value


def _section(data: dict, key: str, path: Path) -> dict:
    section = data.get(key)
    if not isinstance(section, dict):
        raise CaseError(f"{path}: section {key} is missing")
    return section


def load_case(path: Path) -> dict:
    """A case file's mapping; a file that cannot be read or holds no mapping raises."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except OSError as error:
        raise CaseError(f"{path}: cannot be read ({error.strerror or error})") from error
    except yaml.YAMLError as error:
        raise CaseError(f"{path}: not valid YAML ({error})") from error
    if not isinstance(data, dict):
        raise CaseError(f"{path}: not a bus case (no mapping at the top)")
    return data


def listed(path: Path) -> list[Path]:
    """The case files that a committed list names, one file name per line."""
    path = Path(path)
    try:
        names = [line.split("#", 1)[0].strip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise CaseError(f"{path}: cannot be read ({error.strerror or error})") from error
    names = [name for name in names if name]
    if not names:
        raise CaseError(f"{path}: lists no case")
    if len(set(names)) != len(names):
        raise CaseError(f"{path}: names a case twice")
    return [path.parent / name for name in names]


def read_case(path: Path) -> BusCase:
    path = Path(path)
    data = load_case(path)

    line = _section(data, "line", path)
    driver = _section(data, "driver", path)
    solvers = _section(data, "cells", path)
    where = str(path)
    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise CaseError(f"{path}: name is missing")
    try:
        case = BusCase(
            name=name,
            about=str(data.get("about", "")),
            length=_positive(data, "length_m", where),
            resistance=_positive(line, LINE_KEYS[0], f"{where} line"),
            self_inductance=_positive(line, LINE_KEYS[1], f"{where} line"),
            mutual_inductance=_positive(line, LINE_KEYS[2], f"{where} line"),
            ground=_positive(line, LINE_KEYS[3], f"{where} line"),
            coupling=_positive(line, LINE_KEYS[4], f"{where} line"),
            driver_resistance=_positive(driver, DRIVER_KEYS[0], f"{where} driver"),
            vdd=_positive(driver, DRIVER_KEYS[1], f"{where} driver"),
            transition=_positive(driver, DRIVER_KEYS[2], f"{where} driver"),
            start=_positive(driver, DRIVER_KEYS[3], f"{where} driver"),
            load=_positive(data, "load_f", where),
            window=_positive(data, "window_s", where),
            mrtd_cells=_count(solvers, "mrtd", f"{where} cells"),
            fdtd_cells=_count(solvers, "fdtd", f"{where} cells"),
            ladder_segments=_count(solvers, "ladder", f"{where} cells"),
        )
        case.line
    except ParameterError as error:
        raise CaseError(f"{path}: {error}") from error
    return case


def read_list(path: Path) -> list[BusCase]:
    """Every case named in a committed list file; a missing one fails."""
    return [read_case(case) for case in listed(path)]
