"""Kit access: netlist preparation, Liberty conventions, corners and area."""

import os
import re
import shutil
from pathlib import Path

import pytest

from ubiety_pi.kit import Kit, KitError, parse_cell_library, parse_liberty_file

CASES = Path(__file__).parent / "cases"
CELLS = ("INVx8_ASAP7_75t_SL", "BUFx4_ASAP7_75t_L")
DEVICE_MODEL = re.compile(r"\b[np]mos_\w+\b", re.I)


@pytest.fixture(scope="module")
def kit():
    return Kit()


def raw_devices(kit, cell):
    text = kit.netlist_path(cell).read_text()
    block = re.search(r"^\.subckt\s+" + cell + r"\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
    return [line for line in block.splitlines() if DEVICE_MODEL.search(line) and not line.startswith("*")]


@pytest.mark.parametrize("cell", CELLS)
def test_prepared_devices_are_osdi_ready(kit, cell):
    prepared = kit.prepare_netlist(cell)
    devices = [line for line in prepared.splitlines() if DEVICE_MODEL.search(line) and not line.startswith("*")]

    assert len(devices) == len(raw_devices(kit, cell)) > 0
    assert all(line.startswith("N") for line in devices)
    assert not any(re.search(r"\bW=", line, re.I) for line in devices)
    assert all(re.search(r"\bnfin=\d+", line) for line in devices)


@pytest.mark.parametrize("cell", CELLS)
def test_prepared_netlist_defines_every_called_subcircuit(kit, cell):
    prepared = kit.prepare_netlist(cell)
    defined = {line.split()[1] for line in prepared.splitlines() if line.lower().startswith(".subckt")}
    called = {
        [word for word in line.split() if "=" not in word][-1]
        for line in prepared.splitlines()
        if line[:1] in ("X", "x")
    }

    assert cell in defined
    assert any(name.startswith(f"PM_{cell}%") for name in called)
    assert called <= defined


def test_missing_cell_names_the_cell(kit):
    with pytest.raises(KitError, match="INVx9_ASAP7_75t_SL"):
        kit.prepare_netlist("INVx9_ASAP7_75t_SL")


@pytest.mark.parametrize("cell", CELLS)
def test_conventions_from_platform_liberty(kit, cell):
    conventions = kit.conventions(cell, "tt")

    for threshold in ("input_threshold_rise", "input_threshold_fall", "output_threshold_rise", "output_threshold_fall"):
        assert getattr(conventions, threshold) == 50.0
    assert (conventions.slew_lower_rise, conventions.slew_upper_rise) == (10.0, 90.0)
    assert (conventions.slew_lower_fall, conventions.slew_upper_fall) == (10.0, 90.0)
    assert conventions.time_unit == "1ps"
    assert conventions.capacitance_unit.lower() == "1ff"
    assert conventions.time_scale == pytest.approx(1e-12)
    assert conventions.capacitance_scale == pytest.approx(1e-15)


@pytest.mark.parametrize(
    "name, vdd, temperature",
    [("tt", 0.7, 25.0), ("ss", 0.63, 100.0), ("ff", 0.77, 0.0)],
)
def test_corner_voltage_and_temperature(kit, name, vdd, temperature):
    corner = kit.corner(name, "INVx8_ASAP7_75t_SL")

    assert corner.vdd == pytest.approx(vdd)
    assert corner.temperature == pytest.approx(temperature)
    assert corner.models.name == f"7nm_{name.upper()}.pm"


def test_garbled_liberty_does_not_parse():
    with pytest.raises(KitError, match="not a readable Liberty"):
        parse_liberty_file(CASES / "liberty" / "garbled.lib")


def empty_platform(root: Path) -> Path:
    """The Liberty folder of an asap7 platform tree under root, which stands in for FLOW_HOME."""
    folder = root / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    return folder


def test_garbled_platform_liberty_fails(tmp_path):
    folder = empty_platform(tmp_path)
    shutil.copy(CASES / "liberty" / "garbled.lib", folder / "asap7sc7p5t_INVBUF_SLVT_TT_nldm_garbled.lib")
    kit = Kit(pdk_root=os.environ.get("PDK_ROOT"), flow_home=str(tmp_path))

    with pytest.raises(KitError, match="the group of cell INVx8_ASAP7_75t_SL is not closed"):
        kit.conventions("INVx8_ASAP7_75t_SL", "tt")


def test_missing_platform_liberty_fails(tmp_path):
    empty_platform(tmp_path)
    kit = Kit(pdk_root=os.environ.get("PDK_ROOT"), flow_home=str(tmp_path))

    with pytest.raises(KitError, match="INVx8_ASAP7_75t_SL"):
        kit.corner("tt", "INVx8_ASAP7_75t_SL")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_area_from_lef(kit):
    assert kit.area("INVx8_ASAP7_75t_SL") == pytest.approx(0.54 * 0.27)


def kit_tree(root: Path) -> Path:
    """Empty asap7 folders under root, which stands in for both PDK_ROOT and FLOW_HOME."""
    (root / "asap7").mkdir()
    (root / "platforms" / "asap7").mkdir(parents=True)
    return root


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_unset_variable_is_named(tmp_path, monkeypatch, variable):
    monkeypatch.setenv("PDK_ROOT", str(kit_tree(tmp_path)))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.delenv(variable)

    with pytest.raises(KitError, match=f"{variable} is unset"):
        Kit()


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_empty_variable_is_named(tmp_path, monkeypatch, variable):
    monkeypatch.setenv("PDK_ROOT", str(kit_tree(tmp_path)))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv(variable, "")

    with pytest.raises(KitError, match=f"{variable} is unset or empty"):
        Kit()


def test_named_folders_need_no_variables(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)

    kit = Kit(pdk_root=str(kit_tree(tmp_path)), flow_home=str(tmp_path))

    assert kit.pdk == tmp_path / "asap7"
    assert kit.platform == tmp_path / "platforms" / "asap7"


def test_a_cell_read_alone_reads_as_in_the_whole_library(kit):
    path = kit.liberty_path("INVx8_ASAP7_75t_SL", "tt")
    whole, alone = parse_liberty_file(path), parse_cell_library(path, "INVx8_ASAP7_75t_SL")

    for name in ("time_unit", "nom_voltage", "nom_temperature", "slew_upper_threshold_pct_rise", "capacitive_load_unit"):
        assert str(alone.get(name)) == str(whole.get(name))
    assert str(alone.get_group("cell", "INVx8_ASAP7_75t_SL")) == str(whole.get_group("cell", "INVx8_ASAP7_75t_SL"))
    assert len(alone.get_groups("cell")) == 1


def test_a_cell_not_in_the_library_is_refused(kit):
    path = kit.liberty_path("INVx8_ASAP7_75t_SL", "tt")
    with pytest.raises(KitError, match="cell INVx9_ASAP7_75t_SL is not in the library"):
        parse_cell_library(path, "INVx9_ASAP7_75t_SL")
