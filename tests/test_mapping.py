"""Yosys mapping onto the committed library, and the checks that refuse a bad mapping."""

from pathlib import Path

import pytest

from ubiety_pi.mapping import yosys
from ubiety_pi.mapping.yosys import MappingError

CASES = Path(__file__).parent / "cases" / "mapping"
LIBRARY = Path(__file__).parent.parent / "liberty" / "ubiety_tt.lib"
FUNCTIONS = CASES / "functions.lib"


@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder")
    mapping = yosys.map_design(CASES / "ripple_adder.v", "ripple_adder", FUNCTIONS, folder)
    return mapping, folder


def test_adder_maps_onto_full_adders_and_proves(adder):
    mapping, folder = adder

    assert mapping.cells["FAx1_ASAP7_75t_R"] == 4
    assert set(mapping.cells) <= yosys.library_cells(FUNCTIONS)
    assert yosys.prove(CASES / "ripple_adder.v", "ripple_adder", mapping.netlist, FUNCTIONS, folder) > 0


def test_adder_maps_onto_gates_without_the_full_adder(tmp_path):
    text = FUNCTIONS.read_text()
    start = text.index("  cell (FAx1_ASAP7_75t_R)")
    library = tmp_path / "without_full_adder.lib"
    library.write_text(text[:start] + "}\n")

    mapping = yosys.map_design(CASES / "ripple_adder.v", "ripple_adder", library, tmp_path)

    assert "FAx1_ASAP7_75t_R" not in mapping.cells
    assert mapping.cells["XOR2xp5_ASAP7_75t_L"] > 0
    assert yosys.prove(CASES / "ripple_adder.v", "ripple_adder", mapping.netlist, library, tmp_path) > 0


def test_swapped_outputs_fail_the_proof(adder, tmp_path):
    mapping, _ = adder
    lines = mapping.netlist.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.strip().startswith("assign sum = {"))
    head, _, rest = lines[index].partition("{")
    parts = [part.strip() for part in rest.rstrip("};").split(",")]
    parts[0], parts[1] = parts[1], parts[0]
    lines[index] = head + "{ " + " , ".join(parts) + " };"
    netlist = tmp_path / "swapped.v"
    netlist.write_text("\n".join(lines) + "\n")

    with pytest.raises(MappingError):
        yosys.prove(CASES / "ripple_adder.v", "ripple_adder", netlist, FUNCTIONS, tmp_path)


def test_flip_flop_outside_library_is_refused(tmp_path):
    with pytest.raises(MappingError, match="flip-flops are not supported"):
        yosys.map_design(CASES / "register.v", "register", LIBRARY, tmp_path)


def test_abc_alone_cannot_map_onto_the_library(tmp_path):
    script = f"read_verilog -sv {CASES / 'mux_tree.v'}\nsynth -top mux_tree -flatten\nabc -liberty {LIBRARY}\n"

    with pytest.raises(MappingError, match="ABC failed"):
        yosys._yosys(script, tmp_path, "abc")


def test_abc_classic_mapper_asks_for_a_two_input_gate(tmp_path):
    script = f"read_verilog -sv {CASES / 'mux_tree.v'}\nsynth -top mux_tree -flatten\n"
    script += f"abc -liberty {LIBRARY} -script +strash;map\n"

    with pytest.raises(MappingError):
        yosys._yosys(script, tmp_path, "abc")
    assert "Could not match both phases" in (tmp_path / "abc.log").read_text()


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(MappingError, match="not on PATH"):
        yosys.map_design(CASES / "mux_tree.v", "mux_tree", LIBRARY, tmp_path)


@pytest.mark.parametrize(
    "text, message",
    [("adder.v\n", "expected a Verilog file"), ("absent.v top\n", "does not exist"), ("# nothing\n", "names no design")],
)
def test_bad_design_list(tmp_path, text, message):
    listing = tmp_path / "designs.list"
    listing.write_text(text)

    with pytest.raises(MappingError, match=message):
        yosys.read_designs(listing)


def test_missing_design_list(tmp_path):
    with pytest.raises(MappingError, match="does not exist"):
        yosys.read_designs(tmp_path / "designs.list")
