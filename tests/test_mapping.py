"""Yosys mapping onto the committed library, and the checks that refuse a bad mapping."""

from pathlib import Path

import pytest

from ubiety_pi.mapping import yosys
from ubiety_pi.mapping.yosys import MappingError

CASES = Path(__file__).parent / "cases" / "mapping"
LIBRARY = Path(__file__).parent.parent / "liberty" / "ubiety_tt.lib"


@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder")
    mapping = yosys.map_design(CASES / "ripple_adder.v", "ripple_adder", LIBRARY, folder)
    return mapping, folder


def test_adder_maps_onto_full_adders_and_proves(adder):
    mapping, folder = adder

    assert mapping.cells["FAx1_ASAP7_75t_R"] == 4
    assert set(mapping.cells) <= yosys.library_cells(LIBRARY)
    assert yosys.prove(CASES / "ripple_adder.v", "ripple_adder", mapping.netlist, LIBRARY, folder) > 0


def test_swapped_outputs_fail_the_proof(adder, tmp_path):
    mapping, _ = adder
    text = mapping.netlist.read_text()
    assert "sum[0]" in text and "sum[1]" in text
    swapped = text.replace("sum[0]", "@").replace("sum[1]", "sum[0]").replace("@", "sum[1]")
    netlist = tmp_path / "swapped.v"
    netlist.write_text(swapped)

    with pytest.raises(MappingError):
        yosys.prove(CASES / "ripple_adder.v", "ripple_adder", netlist, LIBRARY, tmp_path)


def test_flip_flop_outside_library_is_refused(tmp_path):
    with pytest.raises(MappingError, match=r"outside the library: \$_DFF_P_"):
        yosys.map_design(CASES / "register.v", "register", LIBRARY, tmp_path)


@pytest.mark.parametrize("mapper, said", [("", "Nf_ManCutMatch"), (" -script +strash;map", "Could not match both phases")])
def test_abc_alone_cannot_map_onto_the_library(tmp_path, mapper, said):
    script = f"read_verilog -sv {CASES / 'mux_tree.v'}\nsynth -top mux_tree -flatten\nabc -liberty {LIBRARY}{mapper}\n"

    with pytest.raises(MappingError, match="ABC"):
        yosys._yosys(script, tmp_path, "abc")
    assert said in (tmp_path / "abc.log").read_text()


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
