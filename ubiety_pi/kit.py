"""Access to the ASAP7 kit where it is installed.

Corners, Liberty conventions, index grids, cell areas, transistor netlists and wire
parasitics are read in place from the kit and the flow's platform; nothing is copied into
the repository. A cell's netlist is prepared for ngspice with the OSDI BSIM-CMG model,
which needs its device names to start with N and no W= on the devices.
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
ROUTING_LAYERS = tuple(f"M{level}" for level in range(1, 8))
UNITS_CELL = "INVx1_ASAP7_75t_R"
MICRON = 1e-6
PICOFARAD_PER_MICRON = 1e-12 / MICRON


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float
    models: Path


@dataclass(frozen=True)
class LayerRC:
    """Wire resistance (ohm/m) and capacitance (F/m) of a routing layer."""

    resistance: float
    capacitance: float


@dataclass(frozen=True)
class WireCapacitance:
    """Ground and coupling capacitance (F/m) of a line with one neighbour."""

    ground: float
    coupling: float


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
    def resistance_scale(self) -> float:
        return unit_scale(self.pulling_resistance_unit, "ohm")

    @property
    def slew_span(self) -> float:
        return (self.slew_upper_rise - self.slew_lower_rise) / 100.0


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text: str, base: str) -> float:
    """Seconds, farads, ohms or other SI base per Liberty unit, from '1ps', '1ff', '1fF' or '1kohm'."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnumk](?=" + base + r"))?" + base + r"\w*\s*", text, re.I)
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


_CELL_START = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


@functools.lru_cache(maxsize=None)
def parse_cell_library(path: Path, cell: str):
    """The library's header and the one cell's group, parsed alone.

    A platform Liberty holds every cell of a kind, and liberty-parser takes tens of seconds over
    the largest (31 s for the one holding AOI22xp5_ASAP7_75t_R at ff). The header, up to the first
    cell, keeps every unit, threshold and template, so the cut library reads as the whole one does.
    """
    text = _read_text(path)
    first = _CELL_START.search(text)
    found = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if first is None or found is None:
        raise KitError(f"{path}: cell {cell} is not in the library")
    depth, end = 0, None
    for index in range(found.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                end = index + 1
                break
    if end is None:
        raise KitError(f"{path}: the group of cell {cell} is not closed")
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text[: first.start()] + text[found.start() : end] + "\n}\n")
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


def _install_folder(given: str | None, variable: str, meaning: str) -> Path:
    chosen = given or os.environ.get(variable)
    if not chosen:
        raise KitError(f"{variable} is unset or empty; set it to {meaning}")
    return Path(chosen)


class Kit:
    def __init__(self, name: str = "asap7", pdk_root: str | None = None, flow_home: str | None = None):
        if name not in KITS:
            raise KitError(f"kit {name!r} is not supported; known kits: {', '.join(KITS)}")
        self.name = name
        pdk_folder = _install_folder(pdk_root, "PDK_ROOT", f"the folder holding {name}")
        flow_folder = _install_folder(flow_home, "FLOW_HOME", f"the flow folder holding platforms/{name}")
        self.pdk = pdk_folder / name
        self.platform = flow_folder / "platforms" / name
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

    @property
    def tech_lef_path(self) -> Path:
        found = sorted((self.platform / "lef").glob("asap7_tech_*.lef"))
        if not found:
            raise KitError(f"no technology LEF asap7_tech_*.lef in {self.platform / 'lef'}")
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
        library = parse_cell_library(path, cell)
        return Corner(
            name=name,
            vdd=_number(library, "nom_voltage", path),
            temperature=_number(library, "nom_temperature", path),
            models=self.models(name),
        )

    def conventions(self, cell: str, corner: str) -> Conventions:
        path = self.liberty_path(cell, corner)
        library = parse_cell_library(path, cell)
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
        library = parse_cell_library(path, cell)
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

    @property
    def setrc_path(self) -> Path:
        return self._existing(self.platform / "setRC.tcl")

    @property
    def rules_path(self) -> Path:
        return self._existing(self.platform / "rcx_patterns.rules")

    def layer_rc(self, layer: str) -> LayerRC:
        """Per-metre resistance and capacitance of a routing layer from the platform's setRC.tcl.

        set_layer_rc gives both per micron in the Liberty's pulling_resistance_unit and
        capacitive_load_unit, which are read from the library holding INVx1_ASAP7_75t_R at tt.
        """
        _routing_level(layer)
        path = self.setrc_path
        values = _set_layer_rc(path)
        if layer not in values:
            raise KitError(f"{path}: no set_layer_rc for layer {layer}")
        resistance, capacitance = values[layer]
        units = self.conventions(UNITS_CELL, "tt")
        return LayerRC(
            resistance=resistance * units.resistance_scale / MICRON,
            capacitance=capacitance * units.capacitance_scale / MICRON,
        )

    def via_resistance(self, via: str) -> float:
        """Resistance of one cut of a via layer in Ohm, from the platform's setRC.tcl in the Liberty's unit."""
        path = self.setrc_path
        values = _set_via_rc(path)
        if via not in values:
            raise KitError(f"{path}: no set_layer_rc -via {via}")
        return values[via] * self.conventions(UNITS_CELL, "tt").resistance_scale

    def coupling(self, layer: str, width_um: float, spacing_um: float) -> WireCapacitance:
        """Per-metre ground and coupling capacitance of a line beside one neighbour, from the OpenRCX rules.

        The table is the one between the routing layers next below and above (UNDER 2 alone
        for M1). Spacing is interpolated linearly between DIST rows. OpenRCX itself takes an
        off-row spacing at the 4 nm step below it, counted from the first row (26 nm for 27 nm),
        so the two agree on the rows and differ by up to one step's change between them.
        """
        level = _routing_level(layer)
        title = "UNDER 2" if level == 1 else f"OVER {level - 1} UNDER {level + 1}"
        path = self.rules_path
        tables = _rcx_tables(path).get((level, title), [])
        widths = [width for width, rows in tables if len(rows)]
        matching = [rows for width, rows in tables if len(rows) and abs(width - width_um) < 1e-6]
        if not widths:
            raise KitError(f"{path}: no DIST rows for Metal {level} {title}")
        if not matching:
            raise KitError(
                f"{layer}: width {width_um} um has no Metal {level} {title} table in {path}; "
                f"widths there: {', '.join(f'{width:g}' for width in widths)}"
            )
        rows = matching[0]
        distance, coupling, fringe = rows[:, 0], rows[:, 1], rows[:, 2]
        if np.any(np.diff(distance) <= 0):
            raise KitError(f"{path}: Metal {level} {title} distances do not rise row by row")
        if not distance[0] - 1e-9 <= spacing_um <= distance[-1] + 1e-9:
            raise KitError(
                f"{layer}: spacing {spacing_um} um is outside the Metal {level} {title} table, "
                f"{distance[0]:g} to {distance[-1]:g} um"
            )

        # The table's fringe term is one side's share of the ground capacitance. The side
        # without a neighbour takes the last row's fringe, as OpenRCX does for an open side.
        facing = np.interp(spacing_um, distance, fringe)
        return WireCapacitance(
            ground=float(facing + fringe[-1]) * PICOFARAD_PER_MICRON,
            coupling=float(np.interp(spacing_um, distance, coupling)) * PICOFARAD_PER_MICRON,
        )

    def _check_corner(self, corner: str) -> None:
        if corner not in CORNERS:
            raise KitError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")

    @staticmethod
    def _existing(path: Path) -> Path:
        if not path.exists():
            raise KitError(f"kit file {path} is missing")
        return path


def _routing_level(layer: str) -> int:
    if layer not in ROUTING_LAYERS:
        raise KitError(f"layer {layer!r} is not a routing layer; known layers: {', '.join(ROUTING_LAYERS)}")
    return int(layer[1:])


@functools.lru_cache(maxsize=None)
def _set_via_rc(path: Path) -> dict[str, float]:
    """Via layer to the resistance of one cut, in the Liberty's resistance unit, from set_layer_rc -via lines."""
    found: dict[str, float] = {}
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_layer_rc" or "-via" not in words:
            continue
        options = dict(zip(words[1::2], words[2::2]))
        try:
            via, resistance = options["-via"], float(options["-resistance"])
        except (KeyError, ValueError):
            raise KitError(f"{path}:{number}: set_layer_rc line {line.strip()!r} cannot be read") from None
        if len(words) % 2 == 0 or not (np.isfinite(resistance) and resistance > 0):
            raise KitError(f"{path}:{number}: via {via} needs one positive resistance")
        if via in found:
            raise KitError(f"{path}:{number}: via {via} is set twice")
        found[via] = resistance
    if not found:
        raise KitError(f"{path}: no set_layer_rc -via lines")
    return found


@functools.lru_cache(maxsize=None)
def _set_layer_rc(path: Path) -> dict[str, tuple[float, float]]:
    """Layer to resistance and capacitance per micron, in Liberty units, from set_layer_rc -layer lines."""
    found: dict[str, tuple[float, float]] = {}
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_layer_rc":
            continue
        garbled = KitError(f"{path}:{number}: set_layer_rc line {line.strip()!r} cannot be read")
        options = dict(zip(words[1::2], words[2::2]))
        if len(words) % 2 == 0 or not all(key.startswith("-") for key in options):
            raise garbled
        if "-via" in options:
            continue
        try:
            layer = options["-layer"]
            resistance = float(options["-resistance"])
            capacitance = float(options["-capacitance"])
        except (KeyError, ValueError):
            raise garbled from None
        if not (np.isfinite(resistance) and np.isfinite(capacitance) and resistance > 0 and capacitance > 0):
            raise KitError(f"{path}:{number}: layer {layer} resistance and capacitance must be positive")
        if layer in found:
            raise KitError(f"{path}:{number}: layer {layer} is set twice")
        found[layer] = (resistance, capacitance)
    if not found:
        raise KitError(f"{path}: no set_layer_rc -layer lines")
    return found


@functools.lru_cache(maxsize=None)
def _rcx_tables(path: Path) -> dict[tuple[int, str], list[tuple[float, np.ndarray]]]:
    """OpenRCX rules: metal level and title, such as (2, 'OVER 1 UNDER 3'), to a (width, DIST rows) per width.

    A row is distance (um), coupling, fringe (pF/um) and resistance, as OpenRCX reads them.
    """
    tables: dict[tuple[int, str], list[tuple[float, np.ndarray]]] = {}
    title = None
    rows = None
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue

        # rows of an open DIST table
        if rows is not None:
            if words == ["END", "DIST"]:
                if len(rows) != count:
                    raise KitError(f"{path}:{number}: Metal {title[0]} {title[1]} has {len(rows)} rows, not {count}")
                tables.setdefault(title, []).append((width, np.array(rows, dtype=float).reshape(-1, 4)))
                rows = None
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                values = []
            if len(values) != 4 or not all(np.isfinite(values)):
                raise KitError(f"{path}:{number}: DIST row {line.strip()!r} is not four numbers")
            rows.append(values)
            continue

        # table titles and DIST headers
        if words[0] == "Metal":
            if len(words) < 3 or not words[1].isdigit():
                raise KitError(f"{path}:{number}: {line.strip()!r} names no metal level")
            title = (int(words[1]), " ".join(words[2:]))
        elif words[0] == "DIST":
            header = re.fullmatch(r"DIST count (\d+) width (\S+)(?: .*)?", " ".join(words))
            if title is None or not header:
                raise KitError(f"{path}:{number}: {line.strip()!r} is not a DIST header under a Metal title")
            try:
                width = float(header.group(2))
            except ValueError:
                raise KitError(f"{path}:{number}: DIST width {header.group(2)!r} is not a number") from None
            count = int(header.group(1))
            rows = []
    if rows is not None:
        raise KitError(f"{path}: Metal {title[0]} {title[1]} has no END DIST")
    if not tables:
        raise KitError(f"{path}: no DIST tables")
    return tables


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


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: str
    fins: str

    @property
    def polarity(self) -> str:
        kind = self.model[:4].lower()
        if kind not in ("nmos", "pmos"):
            raise KitError(f"device {self.name}: model {self.model} is neither nmos nor pmos")
        return kind

    def channel(self) -> tuple[str, str]:
        return self.drain, self.source

    def conducts(self, gate_level: int) -> bool:
        return gate_level == (1 if self.polarity == "nmos" else 0)


def devices(netlist: str, cell: str) -> list[Device]:
    """Transistors of the cell's own subcircuit in a prepared netlist."""
    found, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n") and len(words) >= 6:
            sizes = {key.lower(): value for key, _, value in (w.partition("=") for w in words[6:] if "=" in w)}
            if "l" not in sizes or "nfin" not in sizes:
                raise KitError(f"{cell}: device {words[0]} has no L or nfin")
            found.append(Device(*words[:6], length=sizes["l"], fins=sizes["nfin"]))
    if not found:
        raise KitError(f"{cell}: no devices in the prepared netlist")
    return found


def subcircuit_ports(netlist: str, cell: str) -> list[str]:
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise KitError(f"no .subckt {cell} in the prepared netlist")
