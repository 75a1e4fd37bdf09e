"""Wire resistance and capacitance from setRC.tcl and the OpenRCX rules, and OpenRCX itself."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ubiety_pi.kit import Kit, KitError, unit_scale

# kohm/um to ohm/m, fF/um and pF/um to F/m
KOHM_PER_MICRON = 1e3 / 1e-6
FF_PER_MICRON = 1e-15 / 1e-6
PF_PER_MICRON = 1e-12 / 1e-6

M2_SETRC = "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01"

# first and last DIST rows: distance, coupling, fringe, resistance
RULE_ROWS = {
    ("M1", "Metal 1 UNDER 2"): ("0.018 8.791e-05 3.2986e-05 0.0156435", "0.216 0 6.06411e-05 0.0156435"),
    ("M2", "Metal 2 OVER 1 UNDER 3"): ("0.018 8.125e-05 3.31978e-05 0.0148563", "0.216 0 6.83497e-05 0.0148563"),
    ("M4", "Metal 4 OVER 3 UNDER 5"): ("0.024 9.29375e-05 3.84176e-05 0.00901823", "0.288 0 7.87823e-05 0.00901823"),
}
M2_HEADER = "Metal 2 OVER 1 UNDER 3\nDIST count 12 width 0.018"
M2_SECOND_ROW = "0.036 3.78934e-05 4.36379e-05 0.0148563"

# At a DIST row OpenRCX and the table agree to the SPEF's six printed digits; 0.1 % allows
# for that rounding and nothing more.
OPENRCX_TOLERANCE = 1e-3


@pytest.fixture(scope="module")
def kit():
    return Kit()


def numbers(row):
    return [float(word) for word in row.split()]


def table_block(kit, title):
    """Width and row lines of the first DIST table under a title of the installed rules."""
    text = kit.rules_path.read_text()
    match = re.search(r"^" + re.escape(title) + r"\s*\nDIST count \d+ width (\S+)\n(.*?)^END DIST", text, re.M | re.S)
    assert match, f"{title} is not in {kit.rules_path}"
    return float(match.group(1)), match.group(2).splitlines()


def test_m2_layer_rc_from_setrc_line(kit):
    assert M2_SETRC in kit.setrc_path.read_text().splitlines()

    rc = kit.layer_rc("M2")

    assert rc.resistance == pytest.approx(4.62311e-02 * KOHM_PER_MICRON, rel=1e-12)
    assert rc.resistance == pytest.approx(4.62311e7, rel=1e-12)
    assert rc.capacitance == pytest.approx(1.84542e-01 * FF_PER_MICRON, rel=1e-12)
    assert rc.capacitance == pytest.approx(1.84542e-10, rel=1e-12)


def test_resistance_unit_from_platform_liberty(kit):
    conventions = kit.conventions("INVx1_ASAP7_75t_R", "tt")

    assert conventions.pulling_resistance_unit == "1kohm"
    assert conventions.resistance_scale == pytest.approx(1e3)
    assert unit_scale("1ohm", "ohm") == pytest.approx(1.0)
    assert unit_scale("1ff", "f") == pytest.approx(1e-15)


@pytest.mark.parametrize("layer", [f"M{level}" for level in range(1, 8)])
def test_every_routing_layer_has_rc(kit, layer):
    rc = kit.layer_rc(layer)

    assert rc.resistance > 0 and rc.capacitance > 0


@pytest.mark.parametrize("layer, title", sorted(RULE_ROWS))
def test_coupling_at_first_row_from_rules(kit, layer, title):
    first, last = RULE_ROWS[(layer, title)]
    width, block = table_block(kit, title)
    assert block[0] == first and block[-1] == last
    distance, coupling, fringe, _ = numbers(first)
    open_side = numbers(last)[2]

    capacitance = kit.coupling(layer, width, distance)

    assert capacitance.coupling == pytest.approx(coupling * PF_PER_MICRON, rel=1e-12)
    assert capacitance.ground == pytest.approx((fringe + open_side) * PF_PER_MICRON, rel=1e-12)


def test_m2_figures_at_minimum_width_and_spacing(kit):
    capacitance = kit.coupling("M2", 0.018, 0.018)

    assert capacitance.coupling == pytest.approx(8.125e-11, rel=1e-12)
    assert capacitance.ground == pytest.approx(3.31978e-11 + 6.83497e-11, rel=1e-12)


def test_spacing_between_rows_interpolates(kit):
    assert table_block(kit, "Metal 2 OVER 1 UNDER 3")[1][1] == M2_SECOND_ROW
    first, last = RULE_ROWS[("M2", "Metal 2 OVER 1 UNDER 3")]
    _, coupling_1, fringe_1, _ = numbers(first)
    _, coupling_2, fringe_2, _ = numbers(M2_SECOND_ROW)
    open_side = numbers(last)[2]

    capacitance = kit.coupling("M2", 0.018, 0.027)

    assert capacitance.coupling == pytest.approx((coupling_1 + coupling_2) / 2 * PF_PER_MICRON, rel=1e-12)
    assert capacitance.ground == pytest.approx(((fringe_1 + fringe_2) / 2 + open_side) * PF_PER_MICRON, rel=1e-12)


def test_last_row_is_taken_as_the_file_gives_it(kit):
    capacitance = kit.coupling("M2", 0.018, 0.216)

    assert capacitance.coupling == 0.0
    assert capacitance.ground == pytest.approx(2 * 6.83497e-11, rel=1e-12)


@pytest.mark.parametrize("spacing", [0.017, 0.217, 0.0, -0.018])
def test_spacing_outside_table_is_refused(kit, spacing):
    with pytest.raises(KitError, match="outside"):
        kit.coupling("M2", 0.018, spacing)


def test_width_without_table_is_refused(kit):
    with pytest.raises(KitError, match="0.02 um has no"):
        kit.coupling("M2", 0.02, 0.018)


@pytest.mark.parametrize("layer", ["M0", "M8", "M12", "V2", "m2", "nolayer"])
def test_unknown_layer_is_refused(kit, layer):
    with pytest.raises(KitError, match="not a routing layer"):
        kit.layer_rc(layer)
    with pytest.raises(KitError, match="not a routing layer"):
        kit.coupling(layer, 0.018, 0.018)


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the kit file once"
    return text.replace(old, new)


def platform_copy(root: Path, kit: Kit, setrc: str | None, rules: str | None) -> Kit:
    """A Kit on an asap7 platform under root with the given setRC.tcl and rules text, None for a missing file.

    The Liberty folder is linked to the installed platform's, for the units.
    """
    platform = root / "platforms" / "asap7"
    platform.mkdir(parents=True)
    (platform / "lib").symlink_to(kit.platform / "lib", target_is_directory=True)
    if setrc is not None:
        (platform / "setRC.tcl").write_text(setrc)
    if rules is not None:
        (platform / "rcx_patterns.rules").write_text(rules)
    return Kit(pdk_root=os.environ.get("PDK_ROOT"), flow_home=str(root))


def test_edited_platform_is_read(tmp_path, kit):
    setrc = edited(kit.setrc_path.read_text(), "-resistance 4.62311E-02", "-resistance 5.0E-02")
    rules = edited(kit.rules_path.read_text(), "0.018 8.125e-05 3.31978e-05", "0.018 9.0e-05 3.31978e-05")
    copy = platform_copy(tmp_path, kit, setrc, rules)

    assert copy.layer_rc("M2").resistance == pytest.approx(5.0e7, rel=1e-12)
    assert copy.coupling("M2", 0.018, 0.018).coupling == pytest.approx(9.0e-11, rel=1e-12)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("-capacitance 1.84542E-01", "-capacitance 1.84542E-O1", "cannot be read"),
        ("-layer M2 -resistance 4.62311E-02", "-layer M2 4.62311E-02", "cannot be read"),
        ("-resistance 4.62311E-02", "-resistance -4.62311E-02", "must be positive"),
        (M2_SETRC, "", "no set_layer_rc for layer M2"),
        (M2_SETRC, M2_SETRC + "\n" + M2_SETRC, "set twice"),
    ],
)
def test_garbled_setrc_fails(tmp_path, kit, old, new, message):
    copy = platform_copy(tmp_path, kit, edited(kit.setrc_path.read_text(), old, new), kit.rules_path.read_text())

    with pytest.raises(KitError, match=message):
        copy.layer_rc("M2")


def test_via_resistance_from_setrc_line(kit):
    assert "set_layer_rc -via V1 -resistance 1.72E-02" in kit.setrc_path.read_text()
    assert kit.via_resistance("V1") == pytest.approx(17.2, rel=1e-12)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("-via V1 -resistance 1.72E-02", "-via V1 -resistance 1.72E-O2", "cannot be read"),
        ("-via V1 -resistance 1.72E-02", "-via V1 -resistance 0", "one positive resistance"),
        ("-via V1 -resistance 1.72E-02", "-via V9 -resistance 1.72E-02", "no set_layer_rc -via V1"),
        ("set_layer_rc -via V1 -resistance 1.72E-02", "set_layer_rc -via V2 -resistance 1.72E-02", "V2 is set twice"),
    ],
)
def test_garbled_via_fails(tmp_path, kit, old, new, message):
    copy = platform_copy(tmp_path, kit, edited(kit.setrc_path.read_text(), old, new), kit.rules_path.read_text())

    with pytest.raises(KitError, match=message):
        copy.via_resistance("V1")


def test_missing_setrc_fails(tmp_path, kit):
    copy = platform_copy(tmp_path, kit, None, kit.rules_path.read_text())

    with pytest.raises(KitError, match="setRC.tcl is missing"):
        copy.layer_rc("M2")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("0.018 8.125e-05 3.31978e-05 0.0148563", "0.018 8.125e-05 3.31978e-05", "not four numbers"),
        ("0.036 3.78934e-05 4.36379e-05 0.0148563", "0.036 3.78934e-05 4.3637g-05 0.0148563", "not four numbers"),
        (M2_HEADER, M2_HEADER.replace("count 12", "count 13"), "has 12 rows, not 13"),
        (M2_HEADER, M2_HEADER.replace("count 12 ", ""), "DIST header"),
        ("END DIST\n\nMetal 2 OVER 1 UNDER 4", "\nMetal 2 OVER 1 UNDER 4", "not four numbers"),
        (
            "0.036 3.78934e-05 4.36379e-05 0.0148563\n0.045",
            "0.045 3.78934e-05 4.36379e-05 0.0148563\n0.045",
            "do not rise",
        ),
    ],
)
def test_garbled_rules_fail(tmp_path, kit, old, new, message):
    copy = platform_copy(tmp_path, kit, kit.setrc_path.read_text(), edited(kit.rules_path.read_text(), old, new))

    with pytest.raises(KitError, match=message):
        copy.coupling("M2", 0.018, 0.018)


def test_rules_cut_inside_a_table_fail(tmp_path, kit):
    text = kit.rules_path.read_text()
    cut = text[: text.index(M2_SECOND_ROW)]
    copy = platform_copy(tmp_path, kit, kit.setrc_path.read_text(), cut)

    with pytest.raises(KitError, match="no END DIST"):
        copy.coupling("M2", 0.018, 0.018)


def test_missing_rules_fail(tmp_path, kit):
    copy = platform_copy(tmp_path, kit, kit.setrc_path.read_text(), None)

    with pytest.raises(KitError, match="rcx_patterns.rules is missing"):
        copy.coupling("M2", 0.018, 0.018)


def dbu(microns):
    return round(microns * 1000)


def pair_def(length_um, width_um, spacing_um):
    """Two parallel M2 nets with a VSS plate on M1 below and on M3 above, in DEF at 1000 units per micron.

    ROUTED wires take the layer's default width, so width_um must be the LEF's M2 width.
    OpenRCX picks its table from the metal it finds under and over a wire, so the plates are
    what make it use Metal 2 OVER 1 UNDER 3; without them it takes OVER 0, the substrate table.
    """
    start, end = 1000, 1000 + dbu(length_um)
    lower = 1008
    upper = lower + dbu(width_um + spacing_um)
    plate = dbu(2.0)
    middle = (lower + upper) // 2
    pins = []
    for net, y in (("a", lower), ("b", upper)):
        for pin, x, direction in (("in", start, "INPUT"), ("out", end, "OUTPUT")):
            pins.append(
                f"- {net}_{pin} + NET {net} + DIRECTION {direction} + USE SIGNAL\n"
                f"  + LAYER M2 ( -9 -9 ) ( 9 9 ) + PLACED ( {x} {y} ) N ;"
            )
    return "\n".join(
        [
            "VERSION 5.8 ;",
            'DIVIDERCHAR "/" ;',
            'BUSBITCHARS "[]" ;',
            "DESIGN pair ;",
            "UNITS DISTANCE MICRONS 1000 ;",
            f"DIEAREA ( 0 0 ) ( {end + start} {middle + plate} ) ;",
            "PINS 4 ;",
            *pins,
            "END PINS",
            "SPECIALNETS 1 ;",
            "- VSS + USE GROUND",
            f"  + ROUTED M1 {plate} ( 0 {middle} ) ( {end + start} * )",
            f"  NEW M3 {plate} ( 0 {middle} ) ( {end + start} * ) ;",
            "END SPECIALNETS",
            "NETS 2 ;",
            f"- a ( PIN a_in ) ( PIN a_out ) + USE SIGNAL\n  + ROUTED M2 ( {start} {lower} 0 ) ( {end} * 0 ) ;",
            f"- b ( PIN b_in ) ( PIN b_out ) + USE SIGNAL\n  + ROUTED M2 ( {start} {upper} 0 ) ( {end} * 0 ) ;",
            "END NETS",
            "END DESIGN",
            "",
        ]
    )


def spef_capacitance(text):
    """Net name to its grounded and its coupling capacitance in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    assert unit, "the SPEF has no *C_UNIT"
    scale = float(unit.group(1)) * unit_scale("1" + unit.group(2), "f")
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    found = {}
    for block in re.finditer(r"^\*D_NET\s+(\S+)\s+\S+\s*$(.*?)^\*END", text, re.M | re.S):
        caps = re.search(r"^\*CAP\s*$(.*?)(?=^\*RES|\Z)", block.group(2), re.M | re.S)
        assert caps, f"net {block.group(1)} has no *CAP section"
        ground = coupling = 0.0
        for line in caps.group(1).split("\n"):
            words = line.split()
            if len(words) == 3:
                ground += float(words[2]) * scale
            elif len(words) == 4:
                coupling += float(words[3]) * scale
            elif words:
                raise AssertionError(f"SPEF *CAP line {line!r} is not understood")
        found[names.get(block.group(1), block.group(1))] = (ground, coupling)
    return found


def test_openrcx_extraction_matches_rules(tmp_path, kit):
    """OpenRCX on two parallel 100 um M2 wires at 0.018 um width and spacing against Kit.coupling."""
    length, width, spacing = 100.0, 0.018, 0.018
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH, so the OpenRCX cross-check cannot run")
    lef_width = re.search(r"^LAYER M2\s*$.*?^\s*WIDTH\s+(\S+)\s*;", kit.tech_lef_path.read_text(), re.M | re.S)
    assert lef_width and float(lef_width.group(1)) == width

    (tmp_path / "pair.def").write_text(pair_def(length, width, spacing))
    (tmp_path / "extract.tcl").write_text(
        "\n".join(
            [
                f"read_lef {kit.tech_lef_path}",
                "read_def pair.def",
                "define_process_corner -ext_model_index 0 X",
                f"extract_parasitics -ext_model_file {kit.rules_path}",
                "write_spef pair.spef",
                "exit",
                "",
            ]
        )
    )
    run = subprocess.run(
        [openroad, "-no_init", "-exit", "extract.tcl"],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=300,
    )
    printed = f"openroad exited {run.returncode}\n--- stdout\n{run.stdout}\n--- stderr\n{run.stderr}"
    spef = tmp_path / "pair.spef"
    if run.returncode != 0 or not spef.exists() or re.search(r"\[(ERROR|WARNING)", run.stdout + run.stderr):
        pytest.fail(printed)

    nets = spef_capacitance(spef.read_text())
    expected = kit.coupling("M2", width, spacing)

    assert set(nets) == {"a", "b"}, printed
    for ground, coupling in nets.values():
        assert ground / length / 1e-6 == pytest.approx(expected.ground, rel=OPENRCX_TOLERANCE)
        assert coupling / length / 1e-6 == pytest.approx(expected.coupling, rel=OPENRCX_TOLERANCE)
