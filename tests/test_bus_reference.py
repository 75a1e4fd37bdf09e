"""The transistor-level bus reference: its deck, its input levels, its refusals and runs of one scenario."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from ubiety_pi.characterise.cell import open_cell
from ubiety_pi.kit import subcircuit_ports
from ubiety_pi.lines import bus_reference
from ubiety_pi.lines.bus_reference import GEAR_OPTIONS, TRAPEZOIDAL_OPTIONS, bus_job, reference, references
from ubiety_pi.lines.buses import SCENARIOS, Arc, CornerSetting, read_bus
from ubiety_pi.lines.cases import CaseError

CASES = Path(__file__).parent / "cases" / "xtalk"
SCENARIO = {scenario.name: scenario for scenario in SCENARIOS}


@pytest.fixture(scope="module")
def invx8():
    return read_bus(CASES / "invx8_m2_20um.yaml")


@pytest.fixture(scope="module")
def invx8_tt(tmp_path_factory, invx8):
    return open_cell(invx8.cell, "tt", tmp_path_factory.mktemp("build"), 1)


@pytest.fixture(scope="module")
def fax1():
    return read_bus(CASES / "fax1_m2_200um.yaml")


@pytest.fixture(scope="module")
def fax1_tt(invx8_tt, fax1):
    """FAx1_ASAP7_75t_R at tt, its pins written here: its Liberty takes longer to read than these tests run."""
    netlist = invx8_tt.kit.prepare_netlist(fax1.cell)
    ports = subcircuit_ports(netlist, fax1.cell)
    return dataclasses.replace(
        invx8_tt, cell=fax1.cell, netlist=netlist, ports=ports, inputs=["A", "B", "CI"], outputs=["CON", "SN"]
    )


def top_level(deck: str) -> dict[str, list[str]]:
    """Elements before the control block and outside the subcircuits, by name, each as the words after it."""
    elements, inside = {}, False
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        name = words[0].lower()
        if name == ".control":
            break
        if name == ".subckt":
            inside = True
        elif name == ".ends":
            inside = False
        elif not inside and not name.startswith("."):
            assert name not in elements, f"{name} is written twice"
            elements[name] = words[1:]
    return elements


def pwl_levels(words: list[str]) -> tuple[float, float]:
    """First and last level of a PWL source's words."""
    values = " ".join(words[2:]).removeprefix("pwl(").removesuffix(")").split()
    return float(values[1]), float(values[-1])


def test_deck_holds_both_cells_vias_loads_and_the_ladder(invx8, invx8_tt):
    elements = top_level(bus_job(invx8_tt, invx8, "tt", "functional_rise").deck())
    setting = invx8.at("tt")

    # the ports of INVx8_ASAP7_75t_SL are VSS VDD A Y
    assert elements["xdriver0"] == ["vss", "vdd", "in0", "out0", invx8.cell]
    assert elements["xdriver1"] == ["vss", "vdd", "in1", "out1", invx8.cell]
    for line in (0, 1):
        assert elements[f"rvia{line}"] == [f"out{line}", f"near{line}", f"{invx8.via}"]
        assert elements[f"cload{line}"] == [f"far{line}", "0", f"{setting.load}"]

    def total(prefix):
        return sum(float(words[-1]) for name, words in elements.items() if name.startswith(prefix))

    segments = invx8.ladder_segments
    assert sum(name.startswith("ccoupling") for name in elements) == segments + 1
    assert total("cground0_") == pytest.approx(invx8.ground * invx8.length, rel=1e-12, abs=0)
    assert total("cground1_") == pytest.approx(invx8.ground * invx8.length, rel=1e-12, abs=0)
    assert total("ccoupling") == pytest.approx(invx8.coupling * invx8.length, rel=1e-12, abs=0)
    for line in (0, 1):
        assert total(f"r{line}_") == pytest.approx(invx8.resistance * invx8.length, rel=1e-12, abs=0)
        assert total(f"l{line}_") == pytest.approx(invx8.self_inductance * invx8.length, rel=1e-12, abs=0)
    factors = [float(words[-1]) for name, words in elements.items() if name.startswith("k")]
    assert len(factors) == segments
    assert factors == pytest.approx([invx8.mutual_inductance / invx8.self_inductance] * segments, rel=1e-12, abs=0)

    # the ends of the ladder on the vias' and the loads' nodes
    assert elements["r0_1"][0] == "near0" and elements[f"l1_{segments}"][1] == "far1"


# levels of the related input of lines 0 and 1, victim on line 1, as (start, end) in logic levels
INVERTING = {
    "functional_rise": ((1, 0), (1, 1)),
    "functional_fall": ((0, 1), (0, 0)),
    "in_phase_rise": ((1, 0), (1, 0)),
    "in_phase_fall": ((0, 1), (0, 1)),
    "out_phase_rise": ((0, 1), (1, 0)),
    "out_phase_fall": ((1, 0), (0, 1)),
    "quiet_rise": ((1, 1), (1, 0)),
    "quiet_fall": ((0, 0), (0, 1)),
}


def input_levels(context, case, corner, scenario, victim=1):
    elements = top_level(bus_job(context, case, corner, scenario, victim).deck())
    vdd = context.corner.vdd
    found = []
    for line in (0, 1):
        assert elements[f"vin{line}"][:2] == [f"in{line}", "0"]
        start, end = pwl_levels(elements[f"vin{line}"])
        assert start in (0.0, vdd) and end in (0.0, vdd)
        found.append((int(start == vdd), int(end == vdd)))
    return tuple(found)


@pytest.mark.parametrize("scenario", SCENARIOS, ids=lambda scenario: scenario.name)
def test_inputs_of_an_inverting_arc(invx8, invx8_tt, scenario):
    assert input_levels(invx8_tt, invx8, "tt", scenario) == INVERTING[scenario.name]
    assert input_levels(invx8_tt, invx8, "tt", scenario, victim=0) == INVERTING[scenario.name][::-1]


def test_inputs_of_a_non_inverting_arc(tmp_path):
    case = read_bus(CASES / "bufx4_m2_20um.yaml")
    context = open_cell(case.cell, "ss", tmp_path, 1)
    for scenario in SCENARIOS:
        inverted = tuple((1 - start, 1 - end) for start, end in INVERTING[scenario.name])
        assert input_levels(context, case, "ss", scenario) == inverted, scenario.name


def test_side_inputs_are_held_and_the_other_output_left_open(fax1, fax1_tt):
    elements = top_level(bus_job(fax1_tt, fax1, "tt", SCENARIO["in_phase_fall"]).deck())
    vdd = fax1_tt.corner.vdd

    # at tt the arc is A to CON with B high and CI low; the ports are VSS VDD A B CI CON SN
    assert fax1_tt.ports == ["VSS", "VDD", "A", "B", "CI", "CON", "SN"]
    for line in (0, 1):
        nodes = ["vss", "vdd", f"in{line}", f"b_{line}", f"ci_{line}", f"out{line}", f"sn_{line}", fax1.cell]
        assert elements[f"xdriver{line}"] == nodes
        assert elements[f"vb_{line}"] == [f"b_{line}", "0", f"{vdd}"]
        assert elements[f"vci_{line}"] == [f"ci_{line}", "0", "0.0"]
        assert pwl_levels(elements[f"vin{line}"]) == (0.0, vdd)
        assert not any(f"sn_{line}" in words for name, words in elements.items() if name != f"xdriver{line}")


def test_context_of_another_cell_or_corner_is_refused(invx8, invx8_tt, tmp_path):
    with pytest.raises(CaseError, match="at ss given a context at tt"):
        bus_job(invx8_tt, invx8, "ss", "functional_rise")
    other = open_cell("BUFx4_ASAP7_75t_L", "tt", tmp_path, 1)
    with pytest.raises(CaseError, match="driven by INVx8_ASAP7_75t_SL, the context is of BUFx4_ASAP7_75t_L"):
        bus_job(other, invx8, "tt", "functional_rise")


def test_garbled_requests_are_refused(invx8, invx8_tt):
    with pytest.raises(CaseError, match="scenario 'functional' is not one of"):
        bus_job(invx8_tt, invx8, "tt", "functional")
    with pytest.raises(CaseError, match="victim line 2"):
        bus_job(invx8_tt, invx8, "tt", "functional_rise", victim=2)

    setting = invx8.at("tt")
    for arc, message in (
        (Arc("B", "Y", {}, "negative_unate"), "has no pin B"),
        (Arc("A", "Z", {}, "negative_unate"), "has no pin Z"),
        (Arc("A", "Y", {"C": 1}, "negative_unate"), "has no pin C"),
    ):
        corners = {**invx8.corners, "tt": CornerSetting(arc, setting.load, setting.window)}
        with pytest.raises(CaseError, match=message):
            bus_job(invx8_tt, dataclasses.replace(invx8, corners=corners), "tt", "functional_rise")


def test_an_input_left_open_is_refused(fax1, fax1_tt):
    setting = fax1.at("tt")
    arc = Arc("A", "CON", {"B": 1}, "negative_unate")
    corners = {**fax1.corners, "tt": CornerSetting(arc, setting.load, setting.window)}
    with pytest.raises(CaseError, match="leaves input CI of FAx1_ASAP7_75t_R open"):
        bus_job(fax1_tt, dataclasses.replace(fax1, corners=corners), "tt", "functional_rise")


def test_gear_only_where_the_line_is_stiff(invx8, invx8_tt):
    def options(case):
        lines = bus_job(invx8_tt, case, "tt", "functional_rise").deck().splitlines()
        return [line for line in lines if line.startswith(".options ")]

    # the line's L/R just under and just over the maximum step
    step = invx8.ramp / bus_reference.MAXIMUM_STEPS_PER_RAMP
    under = dataclasses.replace(invx8, resistance=invx8.self_inductance / (0.999 * step))
    over = dataclasses.replace(invx8, resistance=invx8.self_inductance / (1.001 * step))
    assert options(under) == [f".options {GEAR_OPTIONS}"]
    assert options(over) == [f".options {TRAPEZOIDAL_OPTIONS}"]
    assert options(invx8) == [f".options {GEAR_OPTIONS}"]


def test_functional_rise_of_invx8_on_20um(invx8, invx8_tt, monkeypatch):
    # a window of 150 ps, twice the committed one, so that both far ends settle at their rails
    monkeypatch.setattr(bus_reference, "SCENARIOS", (SCENARIO["functional_rise"],))
    setting = dataclasses.replace(invx8.at("tt"), window=150e-12)
    invx8 = dataclasses.replace(invx8, corners={**invx8.corners, "tt": setting})
    found = reference(invx8_tt, invx8, "tt")
    assert list(found) == ["functional_rise"]
    waves = found["functional_rise"]
    vdd = invx8_tt.corner.vdd
    steps = bus_reference.TABLE_STEPS + 1
    for wave in (waves.far, waves.near, waves.out):
        assert wave.shape == (2, steps)
    assert waves.time[-1] == pytest.approx(invx8.at("tt").window, rel=1e-9, abs=0)

    # aggressor on line 0 rises, victim on line 1 held low
    assert abs(waves.far[1, 0]) < 10e-3 and abs(waves.far[1, -1]) < 10e-3
    assert abs(waves.far[0, -1] - vdd) < 10e-3
    assert np.max(waves.far[1]) > 10e-3
    for wave in (waves.near, waves.out):
        assert abs(wave[0, 0]) < 10e-3 and abs(wave[0, -1] - vdd) < 10e-3
        assert abs(wave[1, -1]) < 10e-3


def test_cases_of_one_pool_keep_their_own_waveforms(invx8, invx8_tt, monkeypatch):
    monkeypatch.setattr(bus_reference, "SCENARIOS", (SCENARIO["functional_rise"],))
    longer = read_bus(CASES / "invx8_m2_200um.yaml")
    assert longer.at("tt").window != invx8.at("tt").window
    found = references([(invx8_tt, longer), (invx8_tt, invx8)], "tt")
    assert list(found) == [longer.name, invx8.name]
    for case in (longer, invx8):
        assert found[case.name]["functional_rise"].time[-1] == pytest.approx(case.at("tt").window, rel=1e-9, abs=0)


def test_a_pool_of_mismatched_contexts_or_repeated_cases_is_refused(invx8, invx8_tt, tmp_path):
    longer = read_bus(CASES / "invx8_m2_200um.yaml")
    with pytest.raises(CaseError, match="given twice"):
        references([(invx8_tt, invx8), (invx8_tt, invx8)], "tt")
    elsewhere = dataclasses.replace(invx8_tt, root=tmp_path)
    for pairs in ([(invx8_tt, invx8), (elsewhere, longer)], [(elsewhere, longer), (invx8_tt, invx8)]):
        with pytest.raises(CaseError, match="another build folder"):
            references(pairs, "tt")
    assert references([], "tt") == {}


def test_step_is_held_by_the_ramp_on_short_lines_and_by_the_window_on_1mm(invx8, invx8_tt):
    short = bus_job(invx8_tt, invx8, "tt", "functional_rise")
    assert short.params["maximum_step"] == invx8.ramp / bus_reference.MAXIMUM_STEPS_PER_RAMP

    long = read_bus(CASES / "invx8_m2_1mm.yaml")
    found = bus_job(invx8_tt, long, "tt", "functional_rise").params["maximum_step"]
    assert found == long.at("tt").window / bus_reference.MAXIMUM_STEPS_PER_WINDOW
    assert found > long.ramp / bus_reference.MAXIMUM_STEPS_PER_RAMP
