"""Technology mapping of small designs onto our Liberty with Yosys, with an equivalence proof.

Each design is synthesised and mapped onto the library's cells alone. The mapped netlist
is then read back with the cells' Liberty functions as logic, and `equiv_make`, `equiv_simple`
and `equiv_induct` must prove every output equal to the RTL.
"""

from __future__ import annotations

import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..kit import parse_liberty_file

YOSYS_LIMIT_SECONDS = 600

CELL_MAP = Path(__file__).parent / "cells.v"
FULL_ADDER = "FAx1_ASAP7_75t_R"

# only where the library holds the full adder; otherwise ABC builds the sum and carry from gates
FULL_ADDER_STEPS = """\
extract_fa -fa
techmap -map {cells} t:$fa
"""
GENERIC_GATES = "NAND,NOR,AND,OR,XOR,XNOR,MUX,AOI4"

# ABC cannot map onto these six cells itself, because both its mappers need a two-input AND or
# NAND in the library (&nf stops on an assertion, map on "Could not match both phases of AIG
# node"). So ABC optimises onto Yosys's generic gates, and cells.v maps those and the extracted
# full adders onto our cells.
MAP_SCRIPT = """\
read_liberty -lib {liberty}
read_verilog -sv {verilog}
hierarchy -check -top {top}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
{full_adders}abc -g {gates}
techmap -map {cells}
opt_clean -purge
tee -q -o {statistics} stat -json -liberty {liberty}
write_verilog -noattr -noexpr {netlist}
"""

# The RTL and the mapped netlist are read into separate designs and copied into one under the
# names gold and gate, because equiv_make needs both modules side by side.
PROVE_SCRIPT = """\
read_verilog -sv {verilog}
hierarchy -check -top {top}
proc
flatten
opt_clean
rename {top} gold
design -stash gold

read_liberty {liberty}
read_verilog {netlist}
hierarchy -check -top {top}
flatten
opt_clean
rename {top} gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
tee -o {status} equiv_status -assert
"""

_PROVEN = re.compile(r"Of those cells (\d+) are proven and (\d+) are unproven")
_FOUND = re.compile(r"Found (\d+) \$equiv cells")


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Mapping:
    design: str
    library: str
    cells: dict[str, int]
    netlist: Path


def read_designs(path: Path) -> list[tuple[Path, str]]:
    """Design files and top modules from a list, relative to the list's folder."""
    if not path.is_file():
        raise MappingError(f"design list {path} does not exist")
    designs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise MappingError(f"{path}:{number}: expected a Verilog file and a top module, got {line!r}")
        verilog = path.parent / fields[0]
        if not verilog.is_file():
            raise MappingError(f"{path}:{number}: {verilog} does not exist")
        designs.append((verilog, fields[1]))
    if not designs:
        raise MappingError(f"design list {path} names no design")
    return designs


def library_cells(liberty: Path) -> set[str]:
    library = parse_liberty_file(liberty)
    return {str(group.args[0]).strip('"') for group in library.get_groups("cell")}


def _yosys(script: str, folder: Path, name: str) -> None:
    """Run a script in the folder, where its relative output files land."""
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    script_path = folder / f"{name}.ys"
    script_path.write_text(script)
    try:
        result = subprocess.run(
            ["yosys", "-q", "-l", f"{name}.log", "-s", script_path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=YOSYS_LIMIT_SECONDS,
        )
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"yosys ran past {YOSYS_LIMIT_SECONDS} s on {script_path}") from error
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise MappingError(f"yosys failed on {script_path}: {message[-1] if message else 'no message'}")


def map_design(verilog: Path, top: str, liberty: Path, folder: Path) -> Mapping:
    """Map one design onto the library and refuse any cell that the library does not hold."""
    statistics = folder / "statistics.json"
    netlist = folder / f"{top}_mapped.v"
    statistics.unlink(missing_ok=True)
    full_adders = FULL_ADDER_STEPS.format(cells=CELL_MAP) if FULL_ADDER in library_cells(liberty) else ""
    script = MAP_SCRIPT.format(
        verilog=verilog.resolve(),
        top=top,
        liberty=liberty.resolve(),
        cells=CELL_MAP,
        full_adders=full_adders,
        gates=GENERIC_GATES,
        statistics=statistics.name,
        netlist=netlist.name,
    )
    _yosys(script, folder, "map")
    try:
        report = json.loads(statistics.read_text())
        cells = {name: int(count) for name, count in report["design"]["num_cells_by_type"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{statistics}: no cell counts ({error})") from error
    if not cells:
        raise MappingError(f"{top} maps to no cells on {liberty.name}")
    foreign = sorted(set(cells) - library_cells(liberty))
    if foreign:
        raise MappingError(f"{top} on {liberty.name} keeps cells outside the library: {', '.join(foreign)}")
    return Mapping(top, liberty.name, cells, netlist)


def prove(verilog: Path, top: str, netlist: Path, liberty: Path, folder: Path) -> int:
    """Prove the mapped netlist equal to the RTL; returns the number of proven equivalence points."""
    status = folder / "equivalence.txt"
    status.unlink(missing_ok=True)
    script = PROVE_SCRIPT.format(
        verilog=verilog.resolve(), top=top, liberty=liberty.resolve(), netlist=netlist.resolve(), status=status.name
    )
    _yosys(script, folder, "prove")
    text = status.read_text() if status.is_file() else ""
    found, proven = _FOUND.search(text), _PROVEN.search(text)
    if found is None or proven is None:
        raise MappingError(f"{status}: no equiv_status summary")
    if int(proven.group(2)) != 0 or int(proven.group(1)) != int(found.group(1)) or int(found.group(1)) == 0:
        raise MappingError(f"{top} on {liberty.name}: {proven.group(0)} of {found.group(1)} equivalence points")
    return int(proven.group(1))


def map_all(design_list: Path, libraries: list[Path], build: Path) -> list[str]:
    """Map and prove every listed design on every library; one printed line each."""
    lines = []
    for verilog, top in read_designs(design_list):
        for liberty in libraries:
            folder = build / liberty.stem / top
            mapping = map_design(verilog, top, liberty, folder)
            proven = prove(verilog, top, mapping.netlist, liberty, folder)
            counts = ", ".join(f"{name} {count}" for name, count in sorted(mapping.cells.items()))
            total = sum(mapping.cells.values())
            lines.append(f"{top} on {liberty.name}: {total} cells ({counts}), equal to the RTL at all {proven} equivalence points")
    return lines
