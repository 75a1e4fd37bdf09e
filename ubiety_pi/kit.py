"""Access to the ASAP7 kit where it is installed.

Corners, Liberty conventions, index grids, cell areas and transistor netlists are read
in place from the kit and the flow's platform; nothing is copied into the repository.
A cell's netlist is prepared for ngspice with the OSDI BSIM-CMG model, which needs its
device names to start with N and no W= on the devices.
"""

from __future__ import annotations

import functools
import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KITS = ("asap7",)
CORNERS = ("tt", "ss", "ff")
FLAVOURS = {"SL": "SLVT", "L": "LVT", "R": "RVT"}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float
    models: Path


@dataclass(frozen=True)
class Conventions:
    time_unit: str
    capacitance_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    @property
    def time_scale(self) -> float:
        return unit_scale(self.time_unit, "s")

    @property
    def capacitance_scale(self) -> float:
        return unit_scale(self.capacitance_unit, "f")

    @property
    def slew_span(self) -> float:
        return (self.slew_upper_rise - self.slew_lower_rise) / 100.0


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit_scale(text: str, base: str) -> float:
    """Seconds, farads or other SI base per Liberty unit, from '1ps', '1ff' or '1fF'."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnum](?=" + base + r"))?" + base + r"\w*\s*", text, re.I)
    if not match:
        raise KitError(f"unit {text!r} is not understood")
    return float(match.group(1)) * _PREFIX[(match.group(2) or "").lower()]


def flavour(cell: str) -> str:
    match = re.search(r"_ASAP7_75t_(SL|L|R)$", cell)
    if not match:
        raise KitError(f"{cell}: no ASAP7 threshold flavour in the name")
    return match.group(1)


@functools.lru_cache(maxsize=None)
def _read_text(path: Path) -> str:
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


@functools.lru_cache(maxsize=None)
def parse_liberty_file(path: Path):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(_read_text(path))
    except Exception as error:
        raise KitError(f"{path}: not a readable Liberty file ({error})") from error


def _number(group, name: str, path: Path) -> float:
    value = group.get(name)
    if value is None:
        raise KitError(f"{path}: attribute {name} is missing")
    return float(value)


def _string(group, name: str, path: Path) -> str:
    value = group.get(name)
    if value is None:
        raise KitError(f"{path}: attribute {name} is missing")
    if isinstance(value, list):
        return "".join(str(part) for part in value)
    return str(value).strip('"')


class Kit:
    def __init__(self, name: str = "asap7", pdk_root: str | None = None, flow_home: str | None = None):
        if name not in KITS:
            raise KitError(f"kit {name!r} is not supported; known kits: {', '.join(KITS)}")
        self.name = name
        self.pdk = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
        self.platform = Path(flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / name
        for folder in (self.pdk, self.platform):
            if not folder.is_dir():
                raise KitError(f"kit folder {folder} is missing")

    @property
    def osdi(self) -> Path:
        return self._existing(self.pdk / "models" / "osdi" / "bsimcmg.osdi")

    def models(self, corner: str) -> Path:
        return self._existing(self.pdk / "models" / "ngspice" / f"7nm_{corner.upper()}.pm")

    def netlist_path(self, cell: str) -> Path:
        return self._existing(self.pdk / "netlist" / f"asap7sc7p5t_28_{flavour(cell)}.sp")

    def lef_path(self, cell: str) -> Path:
        found = sorted((self.platform / "lef").glob(f"asap7sc7p5t_28_{flavour(cell)}_1x_*.lef"))
        if not found:
            raise KitError(f"{cell}: no cell LEF for flavour {flavour(cell)} in {self.platform / 'lef'}")
        return found[0]

    def liberty_path(self, cell: str, corner: str) -> Path:
        """The platform Liberty of that corner which holds the cell."""
        self._check_corner(corner)
        vt = FLAVOURS[flavour(cell)]
        pattern = f"asap7sc7p5t_*_{vt}_{corner.upper()}_nldm_*.lib*"
        candidates = sorted(p for p in (self.platform / "lib" / "NLDM").glob(pattern) if "FAKE" not in p.name)
        marker = re.compile(r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)")
        for path in candidates:
            if marker.search(_read_text(path)):
                return path
        raise KitError(f"{cell}: in no platform Liberty matching {pattern}")

    def corner(self, name: str, cell: str = "INVx1_ASAP7_75t_R") -> Corner:
        path = self.liberty_path(cell, name)
        library = parse_liberty_file(path)
        return Corner(
            name=name,
            vdd=_number(library, "nom_voltage", path),
            temperature=_number(library, "nom_temperature", path),
            models=self.models(name),
        )

    def conventions(self, cell: str, corner: str) -> Conventions:
        path = self.liberty_path(cell, corner)
        library = parse_liberty_file(path)
        load = library.get("capacitive_load_unit")
        if not load or len(load) != 2:
            raise KitError(f"{path}: capacitive_load_unit is missing")
        conventions = Conventions(
            time_unit=_string(library, "time_unit", path),
            capacitance_unit=f"{float(load[0]):g}{str(load[1])}",
            voltage_unit=_string(library, "voltage_unit", path),
            current_unit=_string(library, "current_unit", path),
            leakage_power_unit=_string(library, "leakage_power_unit", path),
            pulling_resistance_unit=_string(library, "pulling_resistance_unit", path),
            input_threshold_rise=_number(library, "input_threshold_pct_rise", path),
            input_threshold_fall=_number(library, "input_threshold_pct_fall", path),
            output_threshold_rise=_number(library, "output_threshold_pct_rise", path),
            output_threshold_fall=_number(library, "output_threshold_pct_fall", path),
            slew_lower_rise=_number(library, "slew_lower_threshold_pct_rise", path),
            slew_upper_rise=_number(library, "slew_upper_threshold_pct_rise", path),
            slew_lower_fall=_number(library, "slew_lower_threshold_pct_fall", path),
            slew_upper_fall=_number(library, "slew_upper_threshold_pct_fall", path),
            slew_derate=_number(library, "slew_derate_from_library", path),
        )
        if (conventions.slew_lower_rise, conventions.slew_upper_rise) != (
            conventions.slew_lower_fall,
            conventions.slew_upper_fall,
        ):
            raise KitError(f"{path}: rise and fall slew thresholds differ, which the deck templates do not handle")
        return conventions

    def cell_group(self, cell: str, corner: str):
        path = self.liberty_path(cell, corner)
        library = parse_liberty_file(path)
        try:
            return library.get_group("cell", cell)
        except Exception as error:
            raise KitError(f"{path}: cell {cell} cannot be read ({error})") from error

    def function(self, cell: str, corner: str) -> dict[str, str]:
        """Output pin to Liberty function string."""
        functions = {}
        for pin in self.cell_group(cell, corner).get_groups("pin"):
            if str(pin.get("direction")) == "output":
                functions[str(pin.args[0]).strip('"')] = str(pin.get("function")).strip('"')
        if not functions:
            raise KitError(f"{cell}: no output pin with a function in the platform Liberty")
        return functions

    def tables(self, cell: str, corner: str) -> dict:
        """The kit's own NLDM tables of the cell: (output, input, table name) to (index_1, index_2, values)."""
        found = {}
        for pin in self.cell_group(cell, corner).get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin")).strip('"')
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for table in timing.get_groups(name):
                        key = (str(pin.args[0]).strip('"'), related, name)
                        entry = (
                            np.array(table.get_array("index_1")[0], dtype=float),
                            np.array(table.get_array("index_2")[0], dtype=float),
                            np.array(table.get_array("values"), dtype=float),
                        )
                        found.setdefault(key, []).append(entry)
        if not found:
            raise KitError(f"{cell}: the platform Liberty has no delay tables")
        return found

    def grid(self, cell: str, corner: str) -> tuple[list[float], list[float]]:
        """Input transition and load index of the cell's first delay table, in Liberty units."""
        tables = self.tables(cell, corner)
        first = tables[sorted(tables)[0]][0]
        return [float(v) for v in first[0]], [float(v) for v in first[1]]

    def area(self, cell: str) -> float:
        path = self.lef_path(cell)
        text = _read_text(path)
        match = re.search(
            r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), text, re.M | re.S
        )
        if not match:
            raise KitError(f"{path}: no MACRO {cell}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{path}: MACRO {cell} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    def prepare_netlist(self, cell: str) -> str:
        return prepare_netlist(self.netlist_path(cell), cell)

    def _check_corner(self, corner: str) -> None:
        if corner not in CORNERS:
            raise KitError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")

    @staticmethod
    def _existing(path: Path) -> Path:
        if not path.exists():
            raise KitError(f"kit file {path} is missing")
        return path


@functools.lru_cache(maxsize=None)
def _subcircuits(path: Path) -> dict[str, list[str]]:
    """Subcircuit name to its statements, continuation lines joined."""
    statements: list[str] = []
    for line in _read_text(path).splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.rstrip())
    blocks: dict[str, list[str]] = {}
    current = None
    for statement in statements:
        words = statement.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            blocks[current] = [statement]
        elif current is not None:
            blocks[current].append(statement)
            if keyword == ".ends":
                current = None
    return blocks


def _drop_comment(statement: str) -> str:
    return re.sub(r"\s\$.*$", "", statement)


def _device_line(statement: str) -> str:
    if statement[:1] in ("M", "m"):
        statement = "N" + statement
        statement = re.sub(r"\s[Ww]=\S+", "", statement)
    return statement


def prepare_netlist(path: Path, cell: str) -> str:
    blocks = _subcircuits(Path(path))
    if cell not in blocks:
        raise KitError(f"cell {cell} is not in {path}")
    called = []
    for statement in blocks[cell]:
        words = statement.split()
        if words and words[0][:1] in "Xx":
            name = [w for w in words if "=" not in w][-1]
            if name not in called:
                called.append(name)
    missing = [name for name in called if name not in blocks]
    if missing:
        raise KitError(f"{cell}: subcircuits {', '.join(missing)} are not in {path}")
    out = [f"* {cell} from {path.name}, device names prefixed N and W= dropped for OSDI BSIM-CMG"]
    for name in called + [cell]:
        out.extend(_device_line(_drop_comment(s)) for s in blocks[name] if not s.lstrip().startswith("*"))
        out.append("")
    return "\n".join(out)


def subcircuit_ports(netlist: str, cell: str) -> list[str]:
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise KitError(f"no .subckt {cell} in the prepared netlist")
