"""Bus cases driven by library cells: the YAML files of tests/cases/xtalk, written by
tests/cases/make_xtalk_cases.py.

Both lines of a case are driven by the same cell through the same arc, each through the V1 via
from the cell's output pin to the line, and each ends in the same input pin. A scenario says
what each line's output does: rise, fall or hold a rail. Line 1 is the victim unless a caller
exchanges them.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .cases import LINE_KEYS, CaseError, _count, _positive, _section, listed, load_case
from .parameters import CoupledLine, ParameterError

CORNERS = ("tt", "ss", "ff")

# rise, fall, or the rail held: (start, end) of the output as logic levels
RISE, FALL, HOLD_LOW, HOLD_HIGH = (0, 1), (1, 0), (0, 0), (1, 1)


@dataclass(frozen=True)
class Scenario:
    """What the victim's and the aggressor's outputs do, and the figure the scenario gives."""

    name: str
    mode: str
    victim: tuple[int, int]
    aggressor: tuple[int, int]

    @property
    def edge(self) -> str:
        """The switching line's output edge: the victim's, or the aggressor's in functional mode."""
        moving = self.aggressor if self.mode == "functional" else self.victim
        return "rise" if moving == RISE else "fall"


# A quiet aggressor holds the rail that the victim leaves.
SCENARIOS = (
    Scenario("functional_rise", "functional", HOLD_LOW, RISE),
    Scenario("functional_fall", "functional", HOLD_HIGH, FALL),
    Scenario("in_phase_rise", "in_phase", RISE, RISE),
    Scenario("in_phase_fall", "in_phase", FALL, FALL),
    Scenario("out_phase_rise", "out_phase", RISE, FALL),
    Scenario("out_phase_fall", "out_phase", FALL, RISE),
    Scenario("quiet_rise", "quiet", RISE, HOLD_LOW),
    Scenario("quiet_fall", "quiet", FALL, HOLD_HIGH),
)
SCENARIO_NAMES = tuple(scenario.name for scenario in SCENARIOS)


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    side: dict
    sense: str

    def input_levels(self, output: tuple[int, int]) -> tuple[int, int]:
        """The related input's start and end level that give the output's."""
        if self.sense == "positive_unate":
            return output
        if self.sense == "negative_unate":
            return (1 - output[0], 1 - output[1])
        raise CaseError(f"arc {self.related}->{self.output} is {self.sense}, not unate under its side state")


@dataclass(frozen=True)
class CornerSetting:
    """What a case takes from one corner: the driver arc, the load pin's capacitance and the window."""

    arc: Arc
    load: float
    window: float


@dataclass(frozen=True)
class CellBus:
    name: str
    about: str
    cell: str
    length: float
    resistance: float
    self_inductance: float
    mutual_inductance: float
    ground: float
    coupling: float
    via: float
    load_cell: str
    load_pin: str
    slew: float
    ramp: float
    start: float
    mrtd_cells: int
    fdtd_cells: int
    ladder_segments: int
    corners: dict

    @property
    def line(self) -> CoupledLine:
        return CoupledLine.symmetric(
            self.length, self.resistance, self.self_inductance, self.mutual_inductance, self.ground, self.coupling
        )

    def at(self, corner: str) -> CornerSetting:
        if corner not in self.corners:
            raise CaseError(f"bus case {self.name} has no settings for corner {corner!r}")
        return self.corners[corner]

    def outputs(self, scenario: Scenario, victim: int = 1) -> list[tuple[int, int]]:
        """Output levels of lines 0 and 1 in a scenario."""
        if victim not in (0, 1):
            raise CaseError(f"victim line {victim} is not 0 or 1")
        levels = [scenario.aggressor, scenario.aggressor]
        levels[victim] = scenario.victim
        return levels


def _text(data: dict, key: str, where: str) -> str:
    value = data.get(key)
    if not isinstance(value, str) or not value:
        raise CaseError(f"{where}: {key} is missing")
    return value


def _arc(data, where: str) -> Arc:
    if not isinstance(data, dict):
        raise CaseError(f"{where}: arc is missing")
    side = data.get("side")
    if not isinstance(side, dict) or any(level not in (0, 1) for level in side.values()):
        raise CaseError(f"{where}: the arc's side state is not a map of pins to 0 or 1")
    arc = Arc(_text(data, "related", where), _text(data, "output", where), dict(side), _text(data, "sense", where))
    arc.input_levels(RISE)
    return arc


def read_bus(path: Path) -> CellBus:
    path = Path(path)
    data = load_case(path)

    where = str(path)
    line = _section(data, "line", path)
    load = _section(data, "load", path)
    driver = _section(data, "driver", path)
    solvers = _section(data, "cells", path)
    corners = _section(data, "corners", path)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise CaseError(f"{path}: no settings for corner {', '.join(missing)}")
    settings = {}
    for corner in CORNERS:
        found = corners[corner]
        inner = f"{where} corner {corner}"
        if not isinstance(found, dict):
            raise CaseError(f"{inner}: not a mapping")
        settings[corner] = CornerSetting(
            _arc(found.get("arc"), f"{inner} arc"), _positive(found, "load_f", inner), _positive(found, "window_s", inner)
        )
    try:
        case = CellBus(
            name=_text(data, "name", where),
            about=str(data.get("about", "")),
            cell=_text(driver, "cell", f"{where} driver"),
            length=_positive(data, "length_m", where),
            resistance=_positive(line, LINE_KEYS[0], f"{where} line"),
            self_inductance=_positive(line, LINE_KEYS[1], f"{where} line"),
            mutual_inductance=_positive(line, LINE_KEYS[2], f"{where} line"),
            ground=_positive(line, LINE_KEYS[3], f"{where} line"),
            coupling=_positive(line, LINE_KEYS[4], f"{where} line"),
            via=_positive(driver, "via_ohm", f"{where} driver"),
            load_cell=_text(load, "cell", f"{where} load"),
            load_pin=_text(load, "pin", f"{where} load"),
            slew=_positive(driver, "input_slew_s", f"{where} driver"),
            ramp=_positive(driver, "input_ramp_s", f"{where} driver"),
            start=_positive(driver, "start_s", f"{where} driver"),
            mrtd_cells=_count(solvers, "mrtd", f"{where} cells"),
            fdtd_cells=_count(solvers, "fdtd", f"{where} cells"),
            ladder_segments=_count(solvers, "ladder", f"{where} cells"),
            corners=settings,
        )
        case.line
    except ParameterError as error:
        raise CaseError(f"{path}: {error}") from error
    if any(setting.window <= case.start + case.ramp for setting in settings.values()):
        raise CaseError(f"{path}: a window ends before the input ramp does")
    return case


def read_buses(path: Path) -> list[CellBus]:
    """Every case named in a committed list file; a missing one fails."""
    return [read_bus(case) for case in listed(path)]


def input_source(case: CellBus, levels: tuple[int, int], vdd: float) -> list[tuple[float, float]]:
    """The related input's waveform as PWL points: the ramp for an edge, a flat line for a held level."""
    start, end = (level * vdd for level in levels)
    return [(0.0, start), (case.start, start), (case.start + case.ramp, end)]


def input_crossing(case: CellBus, share: float = 0.5) -> float:
    """When a switching input crosses the given share of its swing."""
    return case.start + share * case.ramp

